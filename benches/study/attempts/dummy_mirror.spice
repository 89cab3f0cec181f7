.subckt dark_cancel_dummy PD VR VTH VDD VSS level=0.5

* bias line of the dummy
* an ideal source stands in for a line from the periphery, because the benches' instance line has
* no port for it; it sets the gate of XMC a fraction level of the way from VTH to VR
EMID GDM VTH VR VTH {level}

* dummy photodiode, D1's size, under the shield
XD2 VSS DM dantenna l=4.075u w=4.075u
XMC CM GDM DM VSS sg13_lv_nmos w=1u l=1u ng=1

* mirror into PD
XMA CM CM VDD VDD sg13_hv_pmos w=2u l=8u ng=1
XMB PD CM VDD VDD sg13_hv_pmos w=2u l=8u ng=1
.ends
