starved_delay: edges of the pull-up starved inverter driving the reset gate
* signoff supplies the models, the temperature and the starved_inverter subcircuit

vsup vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
vreset vr 0 {(2*vdd + 0.6)/3}

* bias reference, the device of pfm_bias
ibp vbp 0 100n
xrefp vbp vbp vdd_bias vdd_bias sg13_lv_pmos w=0.3u l=1u ng=1

* sharp input edges, so that the delays are the cell's own
vin in 0 pulse(0 {vdd} 10n 20p 20p 50n 200n)

Xdut IN OUT VBP vdd 0 starved_inverter

* reset switch m1 charging the photodiode node from vr
xm1 pd out vr vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
cpd pd 0 8f
.ic v(pd)=0.4

* x3 input and the pull-down gate that it drives
xm3p p out vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xm3n p out 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xm2 0 p 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

.tran 10p 200n
* m1 is taken as off once its gate passes 0.55 vdd, about vr less one threshold
.meas tran t_fast trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} fall=1
.meas tran t_slow trig v(in) val={vdd/2} fall=1 targ v(out) val={vdd/2} rise=1
.meas tran t_off trig v(in) val={vdd/2} fall=1 targ v(out) val={0.55*vdd} rise=1
.meas tran t_fast_ns param='t_fast*1e9'
.meas tran t_slow_ns param='t_slow*1e9'
.meas tran t_rst_ns param='t_off*1e9'
.end
