* senslice_tgff_1: Q takes D at the rising edge of CK (transmission-gate flip-flop)
.subckt senslice_tgff_1 D CK Q VDD VSS
* local two-phase clock
XMN1 CKN CK VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP1 CKN CK VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMN2 CKI CKN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP2 CKI CKN VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
* input inverter
XMN3 DN D VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP3 DN D VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
* master: open while CK is low
XMN4 DN CKN M VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP4 DN CKI M VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMN5 MN M VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP5 MN M VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMN6 M CKI MF1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMN7 MF1 MN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP6 M CKN MF2 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMP7 MF2 MN VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
* slave: open while CK is high
XMN8 MN CKI S VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP8 MN CKN S VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMN9 SN S VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP9 SN S VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMN10 S CKN SF1 VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMN11 SF1 SN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP10 S CKI SF2 VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
XMP11 SF2 SN VDD VDD sg13_hv_pmos w=1.0u l=0.45u ng=1
* output inverter
XMN12 Q SN VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XMP12 Q SN VDD VDD sg13_hv_pmos w=1.3u l=0.45u ng=1
.ends senslice_tgff_1
