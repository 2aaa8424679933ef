include = "tests/cases/compare/signoff.limits.toml"

[[spec]]
name = "capture_csff"
figure = "capture.csff_ok"
min = 1

[[spec]]
name = "capture_tgff"
figure = "capture.tgff_ok"
min = 1
