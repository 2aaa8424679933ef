* a device of a model that the library does not use
.subckt thin_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1
.ends thin_inv
