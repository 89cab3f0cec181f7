follower_bias: follower source-gate voltage with its mirror load
vsup vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
ibp vbp 0 100n
xrefp vbp vbp vdd_bias vdd_bias sg13_lv_pmos w=0.3u l=1u ng=1
vpd pd 0 0.375
xm4 0 pd pf vdd sg13_lv_pmos w=0.3u l=0.35u ng=1
xm5 pf vbp vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1
.control
op
let vsg_low = v(pf)-v(pd)
echo "vsg4_at_0v375 = $&vsg_low"
alter vpd dc=0.7
op
let vsg_high = v(pf)-v(pd)
echo "vsg4_at_0v70 = $&vsg_high"
alter vpd dc=0
op
echo "pf_at_pd0 = $&v(pf)"
.endc
