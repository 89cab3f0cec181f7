photodiode_leak: reverse current of d1 at 0.3 v, 0.6 v and 1.0 v
* the models, the temperature and the photodiode subcircuit come from the run's header and netlist

vss vss 0 0
vpd pd vss dc 0.6
Xdut PD VSS photodiode

.control
* the sweep starts above 0.1 v, because points a few mv above the kit card's breakdown
* step (66 mv to 93 mv) have no dc solution
dc vpd 0.15 1.05 0.05
let ileak = -i(vpd) * 1e12
meas dc ileak_03_pa find ileak at=0.3
meas dc ileak_06_pa find ileak at=0.6
meas dc ileak_10_pa find ileak at=1.0
.endc
.end
