.SUBCKT wolt_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.360u l=0.145u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
.ENDS
