# ==========================================================================================
# limits.toml: three pa rows for the crossings report's tests
# ==========================================================================================
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
res = "typ"
cap = "typ"
params = {pa_scale = 1.0, carrier_edge_ps = 120, feed_rdc_frac = 1.0}

[[spec]]
name = "pae"
figure = "pa.pae_pct"
min = 30
unit = "%"
at = {vdd = [1.08, 1.2, 1.32], pa_scale = [0.9, 1.0, 1.1]}

[[spec]]
name = "gate_oxide"
figure = "pa.vgox_v"
max = 1.65
unit = "V"
at = {vdd = [1.08, 1.2, 1.32], pa_scale = [0.9, 1.0, 1.1], feed_rdc_frac = [0.0], carrier_edge_ps = [120, 25]}

[[spec]]
name = "h2"
figure = "pa.h2_dbc"
max = -30
stretch = true

[[spec]]
name = "pae_mismatch"
figure = "pa.pae_pct"
min = 30
samples = 10
