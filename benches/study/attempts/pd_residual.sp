pd_residual: net current out of PD over the swing and its capacitance, in the dark, on the PDK's photodiode card
* run by benches/study/attempts/run_attempts.py, which supplies the models, the temperature and the cells

vsup vdd 0 {vdd}
vss vss 0 0
vr vr 0 {vdd/2}
vth vth 0 {vdd/4}
vrow row 0 {vdd}
vcol col 0 {vdd}
iref vbp 0 100n
vpd pd 0 dc {vdd/2} ac 1

Xbias vbp vbn vdd vss pfm_bias
Xdut pd vr vth vbp row col vdd vss pfm_pixel

* the sweep stops above V- (0.276 V at ff and 85 C), where the latch would flip and M1 would feed PD
.control
dc vpd 0.6 0.28 -5m

* positive current leaves PD into the pixel, as the photocurrent does
let ipd = -i(vpd)*1e12
meas dc i_060_pa find ipd at=0.6
meas dc i_050_pa find ipd at=0.5
meas dc i_040_pa find ipd at=0.4
meas dc i_030_pa find ipd at=0.3
meas dc i_max_pa max ipd
meas dc i_min_pa min ipd
meas dc rst_max_v max v(xdut.rst)

* capacitance at mid-swing, from the current of a 10 Hz signal
alter vpd dc = 0.42
ac lin 1 10 10
let c_pd_ff = imag(-i(vpd))/(2*pi*10)*1e15
print c_pd_ff
.endc
.end
