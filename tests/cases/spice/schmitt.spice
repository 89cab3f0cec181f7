* schmitt: netlist expected from the sizes of cells/schmitt.yaml
.subckt schmitt IN OUT VBN VBP VDD VSS
XMPS a VBP VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1
XMP1 y IN a VDD sg13_lv_pmos w=0.6u l=0.3u ng=1
XMP2 OUT IN y VDD sg13_lv_pmos w=0.6u l=0.3u ng=1
XMP3 VSS OUT y VDD sg13_lv_pmos w=0.15u l=3u ng=1
XMN2 OUT IN x VSS sg13_lv_nmos w=0.6u l=0.3u ng=1
XMN1 x IN b VSS sg13_lv_nmos w=0.6u l=0.3u ng=1
XMNS b VBN VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1
XMN3 VDD OUT x VSS sg13_lv_nmos w=0.15u l=3u ng=1
.ends schmitt
