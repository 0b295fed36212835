* wolt_dfrbp_1 schematic netlist whose RESET_B reaches no gate, the reset devices' gates being tied to VDD
.subckt wolt_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XMN0 cn CLK VSS VSS sg13_lv_nmos w=0.360u l=0.145u ng=1 ad=0.1224p pd=1.4u as=0.1224p ps=1.4u
XMP0 cn CLK VDD VDD sg13_lv_pmos w=0.560u l=0.130u ng=1 ad=0.1904p pd=1.8u as=0.1904p ps=1.8u
XMN1 cp cn VSS VSS sg13_lv_nmos w=0.360u l=0.145u ng=1 ad=0.1224p pd=1.4u as=0.1224p ps=1.4u
XMP1 cp cn VDD VDD sg13_lv_pmos w=0.560u l=0.130u ng=1 ad=0.1904p pd=1.8u as=0.1904p ps=1.8u
XMN2 m1 cn D VSS sg13_lv_nmos w=0.360u l=0.145u ng=1 ad=0.1224p pd=1.4u as=0.1224p ps=1.4u
XMP2 m1 cp D VDD sg13_lv_pmos w=0.560u l=0.130u ng=1 ad=0.1904p pd=1.8u as=0.1904p ps=1.8u
XMN3 m1 cp mf VSS sg13_lv_nmos w=0.300u l=0.145u ng=1 ad=0.102p pd=1.28u as=0.054p ps=0.96u
XMP3 m1 cn mf VDD sg13_lv_pmos w=0.300u l=0.130u ng=1 ad=0.102p pd=1.28u as=0.054p ps=0.96u
XMN4 m2 m1 n0 VSS sg13_lv_nmos w=0.630u l=0.150u ng=1 ad=0.1134p pd=1.62u as=0.1134p ps=1.62u
XMN5 n0 VDD VSS VSS sg13_lv_nmos w=0.630u l=0.150u ng=1 ad=0.1134p pd=1.62u as=0.2142p ps=1.94u
XMP4 m2 m1 VDD VDD sg13_lv_pmos w=0.560u l=0.130u ng=1 ad=0.1008p pd=1.48u as=0.1904p ps=1.8u
XMP5 m2 VDD VDD VDD sg13_lv_pmos w=0.560u l=0.130u ng=1 ad=0.1008p pd=1.48u as=0.1904p ps=1.8u
XMN6 mf m2 VSS VSS sg13_lv_nmos w=0.300u l=0.145u ng=1 ad=0.054p pd=0.96u as=0.102p ps=1.28u
XMP6 mf m2 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1 ad=0.054p pd=0.96u as=0.102p ps=1.28u
XMN7 s1 cp m2 VSS sg13_lv_nmos w=0.360u l=0.145u ng=1 ad=0.1224p pd=1.4u as=0.0648p ps=1.08u
XMP7 s1 cn m2 VDD sg13_lv_pmos w=0.560u l=0.130u ng=1 ad=0.1904p pd=1.8u as=0.1008p ps=1.48u
XMN8 s1 cn sf VSS sg13_lv_nmos w=0.300u l=0.145u ng=1 ad=0.102p pd=1.28u as=0.054p ps=0.96u
XMP8 s1 cp sf VDD sg13_lv_pmos w=0.300u l=0.130u ng=1 ad=0.102p pd=1.28u as=0.054p ps=0.96u
XMN9 s2 s1 VSS VSS sg13_lv_nmos w=0.360u l=0.145u ng=1 ad=0.1224p pd=1.4u as=0.1224p ps=1.4u
XMP9 s2 s1 VDD VDD sg13_lv_pmos w=0.560u l=0.130u ng=1 ad=0.1904p pd=1.8u as=0.1904p ps=1.8u
XMN10 sf s2 n1 VSS sg13_lv_nmos w=0.525u l=0.150u ng=1 ad=0.0945p pd=1.41u as=0.0945p ps=1.41u
XMN11 n1 VDD VSS VSS sg13_lv_nmos w=0.525u l=0.150u ng=1 ad=0.0945p pd=1.41u as=0.1785p ps=1.73u
XMP10 sf s2 VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1 ad=0.054p pd=0.96u as=0.102p ps=1.28u
XMP11 sf VDD VDD VDD sg13_lv_pmos w=0.300u l=0.130u ng=1 ad=0.054p pd=0.96u as=0.102p ps=1.28u
XMN12 Q s1 VSS VSS sg13_lv_nmos w=0.360u l=0.145u ng=1 ad=0.1224p pd=1.4u as=0.1224p ps=1.4u
XMP12 Q s1 VDD VDD sg13_lv_pmos w=0.560u l=0.130u ng=1 ad=0.1904p pd=1.8u as=0.1904p ps=1.8u
XMN13 Q_N s2 VSS VSS sg13_lv_nmos w=0.360u l=0.145u ng=1 ad=0.1224p pd=1.4u as=0.1224p ps=1.4u
XMP13 Q_N s2 VDD VDD sg13_lv_pmos w=0.560u l=0.130u ng=1 ad=0.1904p pd=1.8u as=0.1904p ps=1.8u
.ends
