comparator_dc: switching levels of the pixel's comparator with the loop open
* signoff supplies the models, the temperature and the pfm_pixel and pfm_bias subcircuits

.csparam supply={vdd}

vsup vdd 0 {vdd}
vss vss 0 0
vr vr 0 {vdd/2}
vth vth 0 {vdd/4}
vrow row 0 {vdd}
vcol col 0 {vdd}
iref vbp 0 100n
vpd pd 0 {vdd/2}

Xbias vbp vbn vdd vss pfm_bias
Xdut pd vr vth vbp row col vdd vss pfm_pixel

.control
let half = supply/2
let start = supply/2 + 0.05
let step = 0.5m*supply/1.2

* each sweep starts from its own operating point, away from the hysteresis window
dc vpd $&start 0.02 -$&step
meas dc v_low find v(pd) when v(xdut.rst)=half rise=1
set low = $&v_low

dc vpd 0.02 $&start $&step
meas dc v_high find v(pd) when v(xdut.rst)=half fall=1

let hysteresis_mv = (v_high - $low)*1000
let threshold_offset_v = $low - supply/4
let reset_margin = supply/2 - v_high
print hysteresis_mv threshold_offset_v reset_margin
.endc
.end
