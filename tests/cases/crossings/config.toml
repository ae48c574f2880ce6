# Crossed corners, known-answer case
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = { vdd_logic = 1.2 }

[[corner]]
name = "ff_hot_low"
process = "ff"
res = "bcs"
cap = "bcs"
hbt = "bcs"
vdd = 3.135
temp = 85
params = { vdd_logic = 1.14 }

[[bench]]
name = "lna_ac"
deck = "benches/lna_ac.sp"

[[spec]]
name = "input_match"
figure = "lna_ac.s11_max_db"
max = -8
unit = "dB"

[[spec]]
name = "lna_stability"
figure = "lna_ac.mu_min"
min = 1

[[spec]]
name = "conversion_gain"
figure = "channel.gain_min_schematic_db"
min = 14
unit = "dB"

[[spec]]
name = "gain_ripple"
figure = "channel.ripple_db"
max = 4
unit = "dB"
