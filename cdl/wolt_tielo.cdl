.SUBCKT wolt_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO hold VSS VSS sg13_lv_nmos m=1 w=0.360u l=0.145u ng=1
MP0 hold L_LO VDD VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
.ENDS
