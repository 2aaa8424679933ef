* stand-ins for the two flip-flops that take D at both clock edges: Q shows a flip-flop
* of the rising edge while CK is high and one of the falling edge while CK is low.
* The tests put the subcircuit ideal_flip_flop of ideal_flip_flops.spice in front.
.subckt dual_edge D CK Q VDD VSS
bckn ckn VSS v = v(VDD) - v(CK)
xrise D CK qrise VDD VSS ideal_flip_flop
xfall D ckn qfall VDD VSS ideal_flip_flop
bq qi VSS v = (v(CK) > v(VDD) / 2) ? v(qrise) : v(qfall)
rq qi Q 10
.ends dual_edge

.subckt senslice_csff_1 D CK Q VDD VSS
x1 D CK Q VDD VSS dual_edge
.ends senslice_csff_1

.subckt senslice_tgff_1 D CK Q VDD VSS
x1 D CK Q VDD VSS dual_edge
.ends senslice_tgff_1
