* Deliberately skewed inverter, outside the library: s = 1.0, every length 0.13 um, Wn = 0.36 um
.subckt skewed_inverter Y A VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1 ad=0.1224p pd=1.4u as=0.1224p ps=1.4u
XMP0 Y A VDD VDD sg13_lv_pmos w=0.36u l=0.13u ng=1 ad=0.1224p pd=1.4u as=0.1224p ps=1.4u
.ends
