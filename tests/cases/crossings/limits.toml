# cut down from the specification, with a max row, a min row, a stretch row, a row with samples and a cell's row
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "ref_error"
figure = "sar.ref_error_mv"
max = 0.98
unit = "mV"

[[spec]]
name = "enable_time"
figure = "wake.settle_us"
max = 2.0
unit = "us"

[[spec]]
name = "enable_time_mc"
figure = "wake.settle_us"
max = 2.0
unit = "us"
samples = 40

[[spec]]
name = "active_current"
figure = "sar.active_ua"
max = 150
unit = "uA"

[[spec]]
name = "pd_current"
figure = "wake.sleep_ua"
max = 1.0
unit = "uA"

[[spec]]
name = "pm_min_load"
figure = "loop.pm_min_deg"
min = 45
unit = "deg"

[[spec]]
name = "area"
figure = "refbuf.area_um2"
max = 50000
unit = "um2"

[[spec]]
name = "dc_error"
figure = "loop.dc_error_mv"
min = -2.0
max = 2.0
unit = "mV"
stretch = true

[[spec]]
name = "model_agreement"
figure = "sar.model_error_pct"
max = 30
unit = "%"
