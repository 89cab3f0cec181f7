pixel_rate: pulse rate of the pixel at 20 pA
* signoff supplies the models, the temperature and the pfm_pixel and pfm_bias subcircuits

.param photocurrent=20p
* the run stops at the fifth reset, which a counter on RST marks; its limit of 16 predicted periods of 280 us (16 fF x 0.35 V / 20 pA)
* admits a rate down to a third of the predicted one, so that a doubled D1 (2.2 kHz to 2.4 kHz) still gives a figure,
* and the slowest corner (ss_hot) runs at 264 us
.csparam limit={16*16f*0.35/photocurrent}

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

* reset counter: one stop at the fifth rising edge of RST, because a run resumed after a stop
* hit "Timestep too small" on the photodiode in some mismatch samples
vhigh high 0 1
aedge [xdut.rst high] [edge enable] level
.model level adc_bridge(in_low={vdd/2} in_high={vdd/2})
acount0 enable edge NULL NULL count0 count0_n toggle
acount1 enable count0_n NULL NULL count1 count1_n toggle
acount2 enable count1_n NULL NULL count2 count2_n toggle
.model toggle d_tff(ic=0)
afifth [count0 count2] fifth both
.model both d_and
adone [fifth] [done] analog
.model analog dac_bridge(out_low=0 out_high=1)

.control
stop when v(done) > 0.5
tran 1u $&limit

set wr_singlescale
set wr_vecnames
wrdata rst.dat v(xdut.rst)
.endc
.end
