schmitt_levels: input thresholds and starving current of the schmitt trigger
* signoff supplies the models, the temperature and the schmitt subcircuit

vsup vdd 0 {vdd}
vmeas vdd vdd_dut 0
vbias vdd_bias 0 {vdd}

* bias references, the devices of pfm_bias
ibn vdd_bias vbn 100n
xrefn vbn vbn 0 0 sg13_lv_nmos w=0.3u l=1u ng=1
ibp vbp 0 100n
xrefp vbp vbp vdd_bias vdd_bias sg13_lv_pmos w=0.3u l=1u ng=1

* slow triangle, 1 ms per ramp
vin in 0 pwl(0 0 20u 0 1.02m {vdd} 1.1m {vdd} 2.1m 0)

Xdut IN OUT VBN VBP vdd_dut 0 schmitt
cload out 0 1f

.tran 0.2u 2.1m 0 1u
.meas tran v_high find v(in) when v(out)={vdd/2} fall=1
.meas tran v_low find v(in) when v(out)={vdd/2} rise=1
.meas tran hysteresis_v param='v_high - v_low'
.meas tran istarve max i(vmeas) from=20u to=2.1m
.meas tran istarve_na param='istarve*1e9'
.end
