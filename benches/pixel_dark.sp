pixel_dark: pulse rate of the pixel in the dark
* signoff supplies the models, the temperature and the pfm_pixel and pfm_bias subcircuits

.param photocurrent=0

vsup vdd 0 {vdd}
vss vss 0 0
vr vr 0 {vdd/2}
vth vth 0 {vdd/4}
vrow row 0 {vdd}
vcol col 0 {vdd}
iref vbp 0 100n
iph pd vss {photocurrent}

Xbias vbp vbn vdd vss pfm_bias
Xdut pd vr vth vbp row col vdd vss pfm_pixel

.ic v(pd)={vdd/2}

* second rising edge of RST
vhigh high 0 1
aedge [xdut.rst high] [edge enable] level
.model level adc_bridge(in_low={vdd/2} in_high={vdd/2})
acount0 enable edge NULL NULL count0 count0_n toggle
acount1 enable count0_n NULL NULL count1 count1_n toggle
.model toggle d_tff(ic=0)
adone [count1] [done] analog
.model analog dac_bridge(out_low=0 out_high=1)

* the step ceiling of 100 us holds a 2 s run without resets to about 20 000 steps (3.5 s of CPU).
* the reset edges on the PDK's card are placed by the truncation error rather than the ceiling, and
* a ceiling of 10 us moves the dark rate there by less than 0.03 % at every corner
.control
stop when v(done) > 0.5
tran 100u 2 0 100u

set wr_singlescale
set wr_vecnames
wrdata dark.dat v(xdut.rst) v(vdd) v(pd)
.endc
.end
