.SUBCKT wolt_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O Q_N:O VDD:B VSS:B
MN0 cn CLK VSS VSS sg13_lv_nmos m=1 w=0.360u l=0.145u ng=1
MP0 cn CLK VDD VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
MN1 cp cn VSS VSS sg13_lv_nmos m=1 w=0.360u l=0.145u ng=1
MP1 cp cn VDD VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
MN2 m1 cn D VSS sg13_lv_nmos m=1 w=0.360u l=0.145u ng=1
MP2 m1 cp D VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
MN3 m1 cp mf VSS sg13_lv_nmos m=1 w=0.325u l=0.145u ng=1
MP3 m1 cn mf VDD sg13_lv_pmos m=1 w=0.300u l=0.130u ng=1
MN4 m2 m1 n0 VSS sg13_lv_nmos m=1 w=0.520u l=0.160u ng=1
MN5 n0 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.520u l=0.160u ng=1
MP4 m2 m1 VDD VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
MP5 m2 RESET_B VDD VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
MN6 mf m2 VSS VSS sg13_lv_nmos m=1 w=0.325u l=0.145u ng=1
MP6 mf m2 VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.130u ng=1
MN7 s1 cp m2 VSS sg13_lv_nmos m=1 w=0.730u l=0.145u ng=1
MP7 s1 cn m2 VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
MN8 s1 cn sf VSS sg13_lv_nmos m=1 w=0.325u l=0.145u ng=1
MP8 s1 cp sf VDD sg13_lv_pmos m=1 w=0.300u l=0.130u ng=1
MN9 s2 s1 VSS VSS sg13_lv_nmos m=1 w=0.360u l=0.145u ng=1
MP9 s2 s1 VDD VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
MN10 sf s2 n1 VSS sg13_lv_nmos m=1 w=0.470u l=0.160u ng=1
MN11 n1 RESET_B VSS VSS sg13_lv_nmos m=1 w=0.470u l=0.160u ng=1
MP10 sf s2 VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.130u ng=1
MP11 sf RESET_B VDD VDD sg13_lv_pmos m=1 w=0.300u l=0.130u ng=1
MN12 Q s1 VSS VSS sg13_lv_nmos m=1 w=0.360u l=0.145u ng=1
MP12 Q s1 VDD VDD sg13_lv_pmos m=1 w=0.810u l=0.130u ng=1
MN13 Q_N s2 VSS VSS sg13_lv_nmos m=1 w=0.600u l=0.145u ng=1
MP13 Q_N s2 VDD VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
.ENDS
