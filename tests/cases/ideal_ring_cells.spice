* stand-ins for the ring's inverter and NAND2, made of ideal elements, each stage a smooth
* switch into 1 k and 100 f
.subckt senslice_inv_1 A Y VDD VSS
bout x VSS v = v(VDD) / 2 * (1 - tanh(10 * (v(A) / v(VDD) - 0.5)))
rout x Y 1k
cout Y VSS 100f
.ends senslice_inv_1

.subckt senslice_nand2_1 A B Y VDD VSS
bout x VSS v = v(VDD) * (1 - (1 + tanh(10 * (v(A) / v(VDD) - 0.5))) * (1 + tanh(10 * (v(B) / v(VDD) - 0.5))) / 4)
rout x Y 1k
cout Y VSS 100f
.ends senslice_nand2_1
