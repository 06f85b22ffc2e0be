# vce_report rows, three samples at three LO levels
kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "vce_max_samples"
figure = "downconvert.vce_max_v"
max = 1.5
samples = 3
at = { lo_emf = [0.2518, 0.3557, 0.5024] }

[[spec]]
name = "vce_min_samples"
figure = "downconvert.vce_min_v"
min = 0.3
samples = 3
at = { lo_emf = [0.2518, 0.3557, 0.5024] }

[[spec]]
name = "gain_samples"
figure = "downconvert.gain_db"
min = 6
samples = 3
at = { lo_emf = [0.2518, 0.3557, 0.5024] }
