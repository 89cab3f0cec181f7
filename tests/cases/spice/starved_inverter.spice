* starved_inverter: netlist expected from the sizes of cells/starved_inverter.yaml
.subckt starved_inverter IN OUT VBP VDD VSS
XMPS a VBP VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
XMP1 OUT IN a VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN1 OUT IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends starved_inverter
