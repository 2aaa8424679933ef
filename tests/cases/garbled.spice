* a device line with a node missing
.subckt broken A Y VDD VSS
XMN Y A VSS sg13_hv_nmos w=0.6u l=0.45u
.ends broken
