* stand-ins for the two flip-flops that draw a set current from VDD in each case of the
* bench parked: CK high or low, Q high or low, in nA from the parameters FLOP_high1,
* FLOP_high0, FLOP_low1 and FLOP_low0.
* The tests put the subcircuit ideal_flip_flop of ideal_flip_flops.spice in front.
.subckt leaky_flip_flop D CK Q VDD VSS rise=500p fall=500p high=1 low=0 high1=0 high0=0 low1=0 low0=0
* the ideal flip-flop runs from a copy of VDD, so that the pin feeds only the set current
ecopy copy VSS VDD VSS 1
x1 D CK Q copy VSS ideal_flip_flop rise={rise} fall={fall} high={high} low={low}
bleak VDD VSS i = 1n * ((v(CK) > v(VDD) / 2)
+ ? ((v(Q) > v(VDD) / 2) ? {high1} : {high0})
+ : ((v(Q) > v(VDD) / 2) ? {low1} : {low0}))
.ends leaky_flip_flop

.subckt senslice_csff_1 D CK Q VDD VSS
x1 D CK Q VDD VSS leaky_flip_flop rise={csff_delay_rise} fall={csff_delay_fall} high={csff_high} low={csff_low}
+ high1={csff_high1} high0={csff_high0} low1={csff_low1} low0={csff_low0}
* the internal nodes that the bench's .ic names, tied to VSS through 1 G
rm m VSS 1g
rmn mn VSS 1g
rs s VSS 1g
rckb ckb VSS 1g
rcs cs VSS 1g
rcsb csb VSS 1g
.ends senslice_csff_1

.subckt senslice_tgff_1 D CK Q VDD VSS
x1 D CK Q VDD VSS leaky_flip_flop rise={tgff_delay_rise} fall={tgff_delay_fall} high={tgff_high} low={tgff_low}
+ high1={tgff_high1} high0={tgff_high0} low1={tgff_low1} low0={tgff_low0}
rm m VSS 1g
rmn mn VSS 1g
rs s VSS 1g
rdn dn VSS 1g
rsn sn VSS 1g
rckn ckn VSS 1g
rcki cki VSS 1g
.ends senslice_tgff_1
