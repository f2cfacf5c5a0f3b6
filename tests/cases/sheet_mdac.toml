# A small stage configuration for the datasheet tests: two corners, five rows
name = "mdac"

[library]
cells = ["ota", "ladder"]

[[cell]]
name = "ota"
layout = "build/layout/ota.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"

[[spec]]
name = "residue_error"
figure = "residue.err_max_mv"
max = 0.55
unit = "mV"
about = "largest |VRES - ideal| at the end of amplify"

[[spec]]
name = "gain_error_mc"
figure = "mc.gain_err_pct"
max = 0.1
unit = "%"
corners = ["ss_cold"]
reason = "mismatch at slow"
about = "stage gain error"

[[spec]]
name = "cmp_valid"
figure = "cmp_t.q_invalid"
max = 0
unit = "decisions"
about = "comparator outputs valid"

[[spec]]
name = "input_noise"
figure = "model.noise_in_uv"
max = 150
unit = "uV rms"
corners = ["tt"]
reason = "noise at typical"
about = "input-referred noise"

[[spec]]
name = "dc_gain_stretch"
figure = "opamp_ol.dc_gain_db"
min = 85
unit = "dB"
stretch = true
corners = ["tt"]
about = "op-amp DC gain, stretch"
