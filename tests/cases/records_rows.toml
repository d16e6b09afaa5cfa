[[spec]]
name = "floor"
figure = "psrr.psrr_db"
min = 40
unit = "dB"

[[spec]]
name = "ceiling"
figure = "startup.error_pct"
max = 1
unit = "%"

[[spec]]
name = "window"
figure = "startup.vref_v"
min = 1.02
max = 1.14
unit = "V"

[[spec]]
name = "spread"
figure = "trim.vref_v"
statistic = "sigma/mean"
max = 0.01
samples = 30

[[spec]]
name = "every_sample"
figure = "trim.tc_ppm"
max = 40
samples = 30
corners = ["tt", "ss_cold", "ff_hot"]

[[spec]]
name = "typical_only"
figure = "startup.idd_ua"
max = 3
corners = ["tt"]

[[spec]]
name = "hope"
figure = "model.tc_m2s_ppm"
max = 20
stretch = true
