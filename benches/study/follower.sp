follower: source-gate voltage of the pd follower against size and current
.param w4=0.3u l4=0.35u if=50n
vsup vdd 0 {vdd}
vpd pd 0 0.375
xm4 0 pd pf vdd sg13_lv_pmos w={w4} l={l4} ng=1
i5 vdd pf {if}
.control
op
let vsg = v(pf)-v(pd)
echo "vsg4 = $&vsg"
.endc
