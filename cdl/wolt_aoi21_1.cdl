.SUBCKT wolt_aoi21_1 Y A1 A2 B1 VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MN0 Y A1 n0 VSS sg13_lv_nmos m=1 w=0.460u l=0.175u ng=1
MN1 n0 A2 VSS VSS sg13_lv_nmos m=1 w=0.460u l=0.175u ng=1
MN2 Y B1 VSS VSS sg13_lv_nmos m=1 w=0.325u l=0.160u ng=1
MP0 Y B1 p0 VDD sg13_lv_pmos m=1 w=0.980u l=0.130u ng=1
MP1 p0 A1 VDD VDD sg13_lv_pmos m=1 w=1.240u l=0.160u ng=1
MP2 p0 A2 VDD VDD sg13_lv_pmos m=1 w=1.240u l=0.160u ng=1
.ENDS
