reset switch M1 off: current into PD at V-, mid-swing and VR (ff, 85 C)
* run from a folder holding the kit's .spiceinit, with PDK=ihp-sg13g2:
*   ngspice -b m1_off_leakage.sp
.lib cornerMOSlv.lib mos_ff
.temp 85
.option num_threads=1

vdd vdd 0 1.2
vr vr 0 1.0
vrstb rstb 0 1.2
vpd pd 0 0.35

xshort pd rstb vr vdd sg13_lv_pmos w=0.15u l=0.5u ng=1
vpd2 pd2 0 0.35
xlong pd2 rstb vr vdd sg13_lv_pmos w=0.15u l=1u ng=1

.control
foreach level 0.35 0.6 1.0
  alter vpd dc = $level
  alter vpd2 dc = $level
  op
  let short_pa = i(vpd) * 1e12
  let long_pa = i(vpd2) * 1e12
  echo "pd = $level V  into PD, L 0.5 um: $&short_pa pA  L 1 um: $&long_pa pA"
end
.endc
.end
