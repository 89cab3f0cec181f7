frontend_ls: follower, nmos level shifter and schmitt trigger, pd swept up and down
.param wrn=0.3u lrn=1u wrp=0.3u lrp=1u w4=0.3u l4=0.35u w5=0.15u l5=1u
.param w6=0.3u l6=0.5u w7=0.15u l7=1u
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
vl vdd vddl 0
xm6 vddl pf pl 0 sg13_lv_nmos w={w6} l={l6} ng=1
xm7 pl vbn 0 0 sg13_lv_nmos w={w7} l={l7} ng=1
vx vdd vddx 0
xdut pl s vbn vbp vddx 0 schmitt
.control
op
let ifol = 1e9*i(vf)
let ils = 1e9*i(vl)
echo "ifollow_na = $&ifol"
echo "ishift_na = $&ils"
dc vs 0 1 0.5m
let half = v(vdd)[0]/2
meas dc vpd_rise find v(pd) when v(s)=half fall=1
meas dc vpl_rise find v(pl) when v(s)=half fall=1
let ix = i(vx)*1e9
meas dc ix_up max ix
set vpr = "$&vpd_rise"
set vlr = "$&vpl_rise"
set ixu = "$&ix_up"
dc vs 1 0 -0.5m
let half = v(vdd)[0]/2
meas dc vpd_fall find v(pd) when v(s)=half rise=1
meas dc vpl_fall find v(pl) when v(s)=half rise=1
let ix = i(vx)*1e9
meas dc ix_dn max ix
let ixm = max($ixu, ix_dn)
echo "vminus_pd = $&vpd_fall"
echo "vplus_pd = $vpr"
echo "vminus_in = $&vpl_fall"
echo "vplus_in = $vlr"
echo "ix1_peak_na = $&ixm"
.endc
