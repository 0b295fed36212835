.SUBCKT wolt_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 hold L_HI VSS VSS sg13_lv_nmos m=1 w=0.360u l=0.145u ng=1
MP0 L_HI hold VDD VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
.ENDS
