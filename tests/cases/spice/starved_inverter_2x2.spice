* starved_inverter_2x2: four starved_inverter cells, each signal port numbered by instance and the supplies shared
.subckt starved_inverter_2x2 IN_0 OUT_0 VBP_0 IN_1 OUT_1 VBP_1 IN_2 OUT_2 VBP_2 IN_3 OUT_3 VBP_3 VDD VSS
X0 IN_0 OUT_0 VBP_0 VDD VSS starved_inverter
X1 IN_1 OUT_1 VBP_1 VDD VSS starved_inverter
X2 IN_2 OUT_2 VBP_2 VDD VSS starved_inverter
X3 IN_3 OUT_3 VBP_3 VDD VSS starved_inverter
.ends starved_inverter_2x2
