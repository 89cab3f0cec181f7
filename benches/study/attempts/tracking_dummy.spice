.subckt dark_cancel_tracking PD VBP VDD VSS side=0.48u

* dummy photodiode held at PD's voltage
* the PDK's darea card, as ngspice 45 evaluates it, gives a dantenna of any size the same breakdown
* current, so a minimum dummy carries D1's dark current with a sixtieth of its capacitance; a dummy
* of D1's size passes its own charging current, about the photocurrent, through the mirror into PD
XD2 VSS DM dantenna l={side} w={side}
XMC CM G DM VSS sg13_lv_nmos w=1u l=1u ng=1

* servo amplifier, G rises with PD over DM
XMT TAIL VBP VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1
XMIP NA PD TAIL VDD sg13_lv_pmos w=0.15u l=2u ng=1
XMIN G DM TAIL VDD sg13_lv_pmos w=0.15u l=2u ng=1
XMLA NA NA VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1
XMLB G NA VSS VSS sg13_lv_nmos w=0.15u l=6u ng=1

* mirror into PD
XMA CM CM VDD VDD sg13_hv_pmos w=2u l=8u ng=1
XMB PD CM VDD VDD sg13_hv_pmos w=2u l=8u ng=1
.ends
