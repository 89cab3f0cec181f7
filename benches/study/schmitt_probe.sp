schmitt_probe: internal nodes of the schmitt trigger over a coarse sweep
.param wrn=0.3u lrn=1u wrp=0.3u lrp=1u
vsup vdd 0 {vdd}
vbias vddb 0 {vdd}
vin in 0 0
ibn vddb vbn 100n
xrn vbn vbn 0 0 sg13_lv_nmos w={wrn} l={lrn} ng=1
ibp vbp 0 100n
xrp vbp vbp vddb vddb sg13_lv_pmos w={wrp} l={lrp} ng=1
xdut in out vbn vbp vdd 0 schmitt
.control
dc vin 1.2 0 -0.05
let isup = -i(vsup)*1e9
print v(in) v(out) v(xdut.y) v(xdut.a) v(xdut.x) v(xdut.b) isup
dc vin 0 1.2 0.05
let isup = -i(vsup)*1e9
print v(in) v(out) v(xdut.y) v(xdut.a) v(xdut.x) v(xdut.b) isup
.endc
