pd_leak: current between PD and the pixel in the dark, latch idle
* run through benches/standin.py, which supplies the models with the derived photodiode card, the temperature and the cells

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
let step = 0.5m*supply/1.2
dc vpd $&half 0.02 -$&step

* positive current leaves PD into the pixel, as the photocurrent does
let ipd = -i(vpd)*1e12
meas dc vminus find v(pd) when v(xdut.rst)=half rise=1
let near_vminus = vminus + 5m
let mid_swing = (vminus + supply/2)/2
let reset_level = supply/2 - 10m
meas dc i_vminus_pa find ipd when v(pd)=near_vminus
meas dc i_mid_pa find ipd when v(pd)=mid_swing
meas dc i_reset_pa find ipd when v(pd)=reset_level
.endc
.end
