* senslice_inv_1: Y = !A
.subckt senslice_inv_1 A Y VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1
.ends senslice_inv_1
