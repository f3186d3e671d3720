# Small configuration for the datasheet table tests
kind = "models"
kit = "ihp-sg13g2"

[library]
cells = ["pga_core", "pga_decoder"]

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 125

[[spec]]
name = "gain"
figure = "gain.gain_err_db"
max = 0.5
unit = "dB"
at = {code = [0, 1]}

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"

[[spec]]
name = "offset"
figure = "offset.vos_mv"
min = -9
max = 9
unit = "mV"
samples = 30
statistic = "3sigma"

[[spec]]
name = "power"
figure = "power.power_mw"
max = 17
unit = "mW"
corners = ["tt"]
reason = "stated at the typical corner only"

[[spec]]
name = "codes"
figure = "decoder.codes_ok"
min = 4

[[spec]]
name = "distortion"
figure = "thd.thd_db"
max = -60
unit = "dBc"

[[spec]]
name = "distortion_stretch"
figure = "thd.thd_db"
max = -66
unit = "dBc"
stretch = true

[[spec]]
name = "model_match"
figure = "model.agree_db"
max = 0.2
unit = "dB"
about = "Model gain against the transistors, worst step"
