* senslice_fill_1: fill, 1 site (0.48 um) of rails, ties, wells and oxide, no device
.subckt senslice_fill_1 VDD VSS
.ends senslice_fill_1
