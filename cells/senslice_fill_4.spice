* senslice_fill_4: fill, 4 sites (1.92 um) of rails, ties, wells and oxide, no device
.subckt senslice_fill_4 VDD VSS
.ends senslice_fill_4
