frontend_dc: pd swept through the follower into the schmitt trigger
.param wrn=0.3u lrn=1u wrp=0.3u lrp=1u w4=0.3u l4=0.35u w5=0.15u l5=1u
vsup vdd 0 {vdd}
vbias vddb 0 {vdd}
vs ramp 0 0
bpd pd 0 v=v(vdd)*v(ramp)
ibn vddb vbn 100n
xrn vbn vbn 0 0 sg13_lv_nmos w={wrn} l={lrn} ng=1
ibp vbp 0 100n
xrp vbp vbp vddb vddb sg13_lv_pmos w={wrp} l={lrp} ng=1
vf vdd vddf 0
xm4 0 pd pf vdd sg13_lv_pmos w={w4} l={l4} ng=1
xm5 pf vbp vddf vdd sg13_lv_pmos w={w5} l={l5} ng=1
xdut pf s vbn vbp vdd 0 schmitt
.control
op
let ifol = 1e9*i(vf)
echo "ifollow_na = $&ifol"
dc vs 0 1 0.5m
let half = v(vdd)[0]/2
meas dc vpd_rise find v(pd) when v(s)=half fall=1
meas dc vpf_rise find v(pf) when v(s)=half fall=1
set vpr = "$&vpd_rise"
set vfr = "$&vpf_rise"
dc vs 1 0 -0.5m
let half = v(vdd)[0]/2
meas dc vpd_fall find v(pd) when v(s)=half rise=1
meas dc vpf_fall find v(pf) when v(s)=half rise=1
echo "vminus_pd = $&vpd_fall"
echo "vplus_pd = $vpr"
echo "vminus_pf = $&vpf_fall"
echo "vplus_pf = $vfr"
.endc
