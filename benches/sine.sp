fusref sine: refbuf converting 64 points of a coherent sine with 7 cycles
.param vdd=1.8
.options reltol=1e-4 vntol=1e-6 abstol=1e-12 method=gear klu

* the buffer's supply apart from the switch bank's, so that the active current is the buffer's alone
vvdd vdd 0 {vdd}
vvdd_switch vdd_switch 0 {vdd}
vbandgap vref_in 0 1.0
vvcm vcm 0 0.5

* en, the switch controls, the strobe and the DAC input, written by the tool
.include $ROOT/benches/stimulus/sine.spice

xbuffer vdd 0 vref_in en vref vref refbuf
xswitch top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vref 0 vdd_switch s sb t rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9
+ g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 gt vref cdac10_sw
xdac top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt 0 cdac10

.control
set wr_singlescale
set wr_vecnames
tran 1n 65u
let supply = -i(vvdd)
wrdata sine.txt vref supply strobe
.endc
.end
