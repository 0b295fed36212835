.SUBCKT wolt_nand2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n0 VSS sg13_lv_nmos m=1 w=0.520u l=0.160u ng=1
MN1 n0 B VSS VSS sg13_lv_nmos m=1 w=0.520u l=0.160u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=0.540u l=0.130u ng=1
.ENDS
