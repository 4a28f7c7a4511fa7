include = "tests/cases/results/signoff/iguana_biquad.rows.toml"

[library]
cells = ["bias", "gm_cell"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "gm_cell"
layout = "build/gds/{cell}.gds"
extracted = "build/extracted/own/{cell}.spice"

[[bench]]
name = "power"
deck = "tests/cases/results/power.cir"

[[bench]]
name = "f0"
cell = ["bias", "gm_cell"]
command = "true"

[[bench]]
name = "bandpass"
cell = ["bias", "gm_cell"]
command = "true"

[[bench]]
name = "offset"
cell = "gm_cell"
command = "true"

[[bench]]
name = "model"
cell = ["bias", "gm_cell"]
command = "true"

[[bench]]
name = "bias_only"
cell = ["bias"]
command = "true"

[[spec]]
name = "f0_at_q2"
figure = "f0.q_at_f0"
min = 1.9
max = 2.1
about = "Q at the f0 points"

[[spec]]
name = "retries_f0"
figure = "f0.retries"
max = 0
about = "runs tried again"

[[spec]]
name = "offset_max_abs"
figure = "offset.vos_max_abs_mv"
stretch = true
samples = 16
unit = "mV"
about = "largest output offset magnitude, reported"

[[spec]]
name = "retries_bandpass_mc"
figure = "bandpass.retries"
max = 0
samples = 12
about = "the same under fixed-seed mismatch"
