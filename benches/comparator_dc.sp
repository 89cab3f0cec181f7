comparator_dc: switching levels of the pixel's comparator X1 at PD
* signoff supplies the models, the temperature and the comparator subcircuit

.csparam supply={vdd}

vsup vdd 0 {vdd}
vss vss 0 0
vth vth 0 {vdd/4}
iref vbp 0 100n
vpd pd 0 {vdd/2}

* the reference diode of pfm_bias, so that the rows wait for no layout but the comparator's
XMBP vbp vbp vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 m=1
Xdut pd vth rel vbp vdd vss comparator

.control
let half = supply/2
let start = supply/2 + 0.05
let step = 0.5m*supply/1.2

* each sweep starts from its own operating point, away from the hysteresis window
dc vpd $&start 0.02 -$&step
meas dc v_low find v(pd) when v(rel)=half fall=1
set low = $&v_low

dc vpd 0.02 $&start $&step
meas dc v_high find v(pd) when v(rel)=half rise=1

let hysteresis_mv = (v_high - $low)*1000
let threshold_offset_v = $low - supply/4
let reset_margin = supply/2 - v_high
print hysteresis_mv threshold_offset_v reset_margin
.endc
.end
