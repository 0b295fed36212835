.SUBCKT wolt_buf_2 X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 A_N A VSS VSS sg13_lv_nmos m=1 w=0.360u l=0.145u ng=1
MP0 A_N A VDD VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
MN1 X A_N VSS VSS sg13_lv_nmos m=1 w=0.720u l=0.145u ng=1
MP1 X A_N VDD VDD sg13_lv_pmos m=1 w=1.080u l=0.130u ng=1
.ENDS
