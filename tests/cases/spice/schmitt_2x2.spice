* schmitt_2x2: four schmitt cells, each signal port numbered by instance and the supplies shared
.subckt schmitt_2x2 IN_0 OUT_0 VBN_0 VBP_0 IN_1 OUT_1 VBN_1 VBP_1 IN_2 OUT_2 VBN_2 VBP_2 IN_3 OUT_3 VBN_3 VBP_3 VDD VSS
X0 IN_0 OUT_0 VBN_0 VBP_0 VDD VSS schmitt
X1 IN_1 OUT_1 VBN_1 VBP_1 VDD VSS schmitt
X2 IN_2 OUT_2 VBN_2 VBP_2 VDD VSS schmitt
X3 IN_3 OUT_3 VBN_3 VBP_3 VDD VSS schmitt
.ends schmitt_2x2
