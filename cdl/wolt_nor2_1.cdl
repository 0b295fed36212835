.SUBCKT wolt_nor2_1 Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.360u l=0.145u ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=0.360u l=0.145u ng=1
MP0 Y B p0 VDD sg13_lv_pmos m=1 w=1.055u l=0.130u ng=1
MP1 p0 A VDD VDD sg13_lv_pmos m=1 w=1.055u l=0.130u ng=1
.ENDS
