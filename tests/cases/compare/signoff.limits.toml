[[spec]]
name = "mc_capture_csff"
figure = "mc_capture.csff_ok"
min = 0.95
samples = 2
statistic = "mean"

[[spec]]
name = "mc_spread_csff_rise"
figure = "mc_capture.csff_cq_rise_ps"
min = 1
samples = 2
statistic = "sigma"
unit = "ps"
