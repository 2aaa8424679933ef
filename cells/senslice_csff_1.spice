* senslice_csff_1: Q takes D at the rising edge of CK (change-sensing flip-flop)
* MP4 and MN5 to MN9 are the paper's Tr4 to Tr9; doc/cells.rst gives the role of every device.
.subckt senslice_csff_1 D CK Q VDD VSS
* clock complement for the master, which closes on CK itself
XMNCK CKB CK VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPCK CKB CK VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
* master: open while CK is low
XMNMT D CKB M VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPMT D CK M VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNMI MN M VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPMI MN M VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNMK1 M CK MF1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMNMK2 MF1 MN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPMK1 M CKB MF2 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMPMK2 MF2 MN VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
* change sensing: CS is precharged while CK is low and falls at the rising
* edge only when the latched master differs from Q
XMP4 CS CK VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMN5 F CK VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XMN6 N1 M F VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XMN7 CS S N1 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XMN8 N2 MN F VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
XMN9 CS Q N2 VSS sg13_hv_nmos w=1.2u l=0.45u ng=1
* keeper: holds CS high after an edge that changed nothing, however long CK stays high
XMPKC CS CSB VDD VDD sg13_hv_pmos w=0.41u l=0.45u ng=1
* slave: open while CS is low
XMNCS CSB CS VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPCS CSB CS VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNST MN CSB S VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPST MN CS S VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMNSI Q S VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPSI Q S VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1
XMNSK1 S CS SF1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMNSK2 SF1 Q VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMPSK1 S CSB SF2 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMPSK2 SF2 Q VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
.ends senslice_csff_1
