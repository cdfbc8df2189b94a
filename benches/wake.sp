fusref wake: duty-cycled wake of refbuf after a 1 ms sleep, from vref at 0 V and from vref at vdd
.param vdd=1.8
.options reltol=1e-4 vntol=1e-6 abstol=1e-12 method=gear klu

* supplies, one a copy and one for the switch banks, so that supply_a is the buffer's current alone
vvdd_a vdd_a 0 {vdd}
vvdd_b vdd_b 0 {vdd}
vvdd_c vdd_c 0 {vdd}
vvdd_switch vdd_switch 0 {vdd}
* the bandgap and common-mode inputs
vbandgap vref_in 0 1.0
vvcm vcm 0 0.5

* en, the switch controls and the DAC input, written by the tool
.include $ROOT/benches/stimulus/wake.spice

* copy a, wakes after the sleep
xbuffer_a vdd_a 0 vref_in en vref_a vref_a refbuf
xswitch_a top_a a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 at vin vcm vref_a 0 vdd_switch s sb t
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 gt well_a cdac10_sw
* the n-well of the reference pfets on vref through a probe, in each copy
vwell_a well_a vref_a 0
xdac_a top_a a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 at 0 cdac10

* copy b, vref held at 0 V before the wake
xbuffer_b vdd_b 0 vref_in en vref_b vref_b refbuf
xswitch_b top_b b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vref_b 0 vdd_switch s sb t
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 gt well_b cdac10_sw
vwell_b well_b vref_b 0
xdac_b top_b b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt 0 cdac10
shold_b vref_b 0 force 0 hold

* copy c, vref held at vdd before the wake
xbuffer_c vdd_c 0 vref_in en vref_c vref_c refbuf
xswitch_c top_c c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ct vin vcm vref_c 0 vdd_switch s sb t
+ rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 gt well_c cdac10_sw
vwell_c well_c vref_c 0
xdac_c top_c c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 ct 0 cdac10
shold_c vref_c vdd_c force 0 hold

.model hold sw vt={vdd / 2} vh=0 ron=1 roff=1e15

* the pass gates start the operating point's search near their level; at ff_hot_low the search otherwise ended
* with every gate at 10 V and the gate resistor's body at -8 V, no physical state
.nodeset v(xbuffer_a.gate)=0.8 v(xbuffer_b.gate)=0.8 v(xbuffer_c.gate)=0.8

.control
set wr_singlescale
set wr_vecnames
tran 1n 1008u 0 20u
let supply_a = -i(vvdd_a)
let boost_a = v(xbuffer_a.boosting)
* positive out of the n-well into vref, as a plate above vref_b forward-biases the drains
let junction_b = i(vwell_b)
wrdata wake.txt vref_a vref_b vref_c supply_a boost_a junction_b
.endc
.end
