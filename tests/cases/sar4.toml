kit = "sky130A"
limits = "signoff/fusref.limits.toml"
tables = "tables"

[converter]
resolution = 4
unit = "2.0 um"
unit_coupling = "0.5455 fF"
# large against the 157 fF of the array, so that a slip in the parasitic term shows
top_parasitic = "40 fF"
parasitic_run = "none, a test case"
clock = "12 MHz"
sampling_cycles = 2
decision_before_end = "5 ns"
vcm = "0.5 V"
vref = "1.0 V"
vdd = "1.8 V"

[switch]
length = { reference = "0.15 um", ground = "0.15 um", input_nfet = "0.15 um", input_pfet = "0.15 um" }
least_width = "0.42 um"
greatest_width = "400 um"
greatest_input_width = "10 um"
finger_width = "5 um"
ground_ratio = 0.25
drain_capacitance = "0.43 fF/um"
settle_target = "0.25 LSB"

[switch.b0]
reference = { w = "0.42 um", l = "0.15 um", fingers = 1 }
ground = { w = "0.42 um", l = "0.15 um", fingers = 1 }
input_nfet = { w = "0.42 um", l = "0.15 um", fingers = 1 }
input_pfet = { w = "0.42 um", l = "0.15 um", fingers = 1 }

[switch.b1]
reference = { w = "0.42 um", l = "0.15 um", fingers = 1 }
ground = { w = "0.42 um", l = "0.15 um", fingers = 1 }
input_nfet = { w = "0.42 um", l = "0.15 um", fingers = 1 }
input_pfet = { w = "0.42 um", l = "0.15 um", fingers = 1 }

[switch.b2]
reference = { w = "0.47 um", l = "0.15 um", fingers = 1 }
ground = { w = "0.42 um", l = "0.15 um", fingers = 1 }
input_nfet = { w = "0.42 um", l = "0.15 um", fingers = 1 }
input_pfet = { w = "0.42 um", l = "0.15 um", fingers = 1 }

[switch.b3]
reference = { w = "0.93 um", l = "0.15 um", fingers = 1 }
ground = { w = "0.42 um", l = "0.15 um", fingers = 1 }
input_nfet = { w = "0.47 um", l = "0.15 um", fingers = 1 }
input_pfet = { w = "0.47 um", l = "0.15 um", fingers = 1 }

[switch.bt]
ground = { w = "0.42 um", l = "0.15 um", fingers = 1 }
input_nfet = { w = "0.42 um", l = "0.15 um", fingers = 1 }
input_pfet = { w = "0.42 um", l = "0.15 um", fingers = 1 }

[sizing]
error_target = "0.65 LSB"
droop_limit = "50 mV"
pole_ratio = 4.5
mos_cap_density = "5 fF/um2"
buffer_area = "3000 um2"
drain_capacitance = "1 fF/um"
sleep = "1 ms"
# the bias generator's start-up after en rises, an estimate until the bias generator is drawn
bias_start = "150 ns"
# a wake must settle this long before the enable limit, for the model's error against ngspice
wake_margin = "0.25 us"
boost_span = [0.6, 1.54]
ramp_conversions = 16
sine_points = 16
sine_cycles = 3
layout_allowance = "0 pF"
