# ==========================================================================================
# config.toml: two crossings for the crossings report's tests
# ==========================================================================================
name = "crossings_case"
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

[[corner]]
name = "ff_cold_wcs"
process = "ff"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
params = {pa_scale = 1.1, carrier_edge_ps = 25, feed_rdc_frac = 0.0}
