* an inverter with two-finger devices, for the lclayout input copy
.subckt fingered_inv A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=2
XMP Y A VDD VDD sg13_hv_pmos
+ w=2.6u l=0.45u ng=2
.ends fingered_inv
