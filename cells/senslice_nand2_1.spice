* senslice_nand2_1: Y = !(A & B)
.subckt senslice_nand2_1 A B Y VDD VSS
XMNA Y A NS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XMNB NS B VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XMPA Y A VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1
XMPB Y B VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1
.ends senslice_nand2_1
