schmitt_alone: schmitt thresholds from dc sweeps up and down
.param wrn=0.3u lrn=1u wrp=0.3u lrp=1u
vsup vdd 0 {vdd}
vbias vddb 0 {vdd}
vs s 0 0
bin in 0 v=v(vdd)*v(s)
ibn vddb vbn 100n
xrn vbn vbn 0 0 sg13_lv_nmos w={wrn} l={lrn} ng=1
ibp vbp 0 100n
xrp vbp vbp vddb vddb sg13_lv_pmos w={wrp} l={lrp} ng=1
xdut in out vbn vbp vdd 0 schmitt
.control
dc vs 0 1 0.5m
let half = v(vdd)[0]/2
meas dc vrise find v(in) when v(out)=half fall=1
let iup = -i(vsup)
meas dc ipk_up max iup
set vr = "$&vrise"
set iu = "$&ipk_up"
dc vs 1 0 -0.5m
let half = v(vdd)[0]/2
meas dc vfall find v(in) when v(out)=half rise=1
let idn = -i(vsup)
meas dc ipk_dn max idn
let hyst = $vr - vfall
let ipk = 1e9*max($iu, ipk_dn)
echo "v_low = $&vfall"
echo "v_high = $vr"
echo "hysteresis_v = $&hyst"
echo "ipeak_na = $&ipk"
.endc
