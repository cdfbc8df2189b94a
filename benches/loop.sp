fusref loop: Tian double injection in the vref_sense connection of refbuf at minimum and maximum load
.param vdd=1.8
.options reltol=1e-6 vntol=1e-9 abstol=1e-14 klu

vvdd vdd 0 {vdd}
vbandgap vref_in 0 1.0
ven en 0 {vdd}
vvcm vcm 0 0.5

* minimum load, every bottom plate on vss and no DC load
xbuffer_min vdd 0 vref_in en vref_min vref_sense_min refbuf
xdac_min vcm 0 0 0 0 0 0 0 0 0 0 0 0 cdac10
vinj_min vref_sense_min vref_min dc 0 ac 1
iinj_min 0 vref_sense_min dc 0 ac 0

* maximum load, every bottom plate on vref and a 20 uA sink
xbuffer_max vdd 0 vref_in en vref_max vref_sense_max refbuf
xdac_max vcm vref_max vref_max vref_max vref_max vref_max vref_max vref_max vref_max vref_max vref_max vref_max 0
+ cdac10
isink vref_max 0 20u
vinj_max vref_sense_max vref_max dc 0 ac 1
iinj_max 0 vref_sense_max dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
wrdata loop_op.txt vref_in vref_min vref_max
ac dec 40 1 10g
alter vinj_min acmag = 0
alter iinj_min acmag = 1
alter vinj_max acmag = 0
alter iinj_max acmag = 1
ac dec 40 1 10g
let sense_voltage = ac1.v(vref_sense_min)
let output_voltage = ac1.v(vref_min)
let probe_current = ac2.i(vinj_min)
wrdata loop_min.txt sense_voltage output_voltage probe_current
let sense_voltage = ac1.v(vref_sense_max)
let output_voltage = ac1.v(vref_max)
let probe_current = ac2.i(vinj_max)
wrdata loop_max.txt sense_voltage output_voltage probe_current
.endc
.end
