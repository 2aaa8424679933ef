* senslice_fill_2: fill, 2 sites (0.96 um) of rails, ties, wells and oxide, no device
.subckt senslice_fill_2 VDD VSS
.ends senslice_fill_2
