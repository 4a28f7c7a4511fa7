kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "f0_low_min"
figure = "f0.f0_low_r01_mhz"
max = 25
unit = "MHz"
about = "low range, f0 at tuning ratio 0.1"

[[spec]]
name = "f0_low_max"
figure = "f0.f0_low_r09_mhz"
min = 100
unit = "MHz"
about = "low range, f0 at tuning ratio 0.9"

[[spec]]
name = "hd3_high_r09"
figure = "f0.hd3_high_r09_dbc"
max = -40
unit = "dBc"
about = "high range, tuning ratio 0.9"

[[spec]]
name = "power"
figure = "power.p_mw"
max = 22
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "total power"

[[spec]]
name = "bandpass"
figure = "bandpass.sel_db"
min = 9
unit = "dB"
about = "bandpass selectivity"

[[spec]]
name = "bandpass_mc"
figure = "bandpass.sel_db"
min = 9
unit = "dB"
samples = 12
about = "the same under fixed-seed mismatch"

[[spec]]
name = "model_f0"
figure = "model.f0_err_pct"
max = 5
unit = "%"
about = "model f0 against the transistors"

[[spec]]
name = "noise_in"
figure = "bias_only.vn_in_nv"
max = 15
unit = "nV/rtHz"
stretch = true
about = "input-referred noise"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
stretch = true
samples = 16
statistic = "3sigma"
unit = "mV"
about = "differential output offset, reported"
