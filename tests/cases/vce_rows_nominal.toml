# vce_report rows at the nominal LO level alone
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "vce_max_samples"
figure = "downconvert.vce_max_v"
max = 1.5
samples = 3
