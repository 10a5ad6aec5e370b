* etl_dlyt2_1 two-stage delay cell with the test path, X follows A
* stage 1 stacked delay inverter, stage 2 output inverter sized as sg13g2_inv_1
* test nMOS from each stage output to D, gates on T, off while T is low

.SUBCKT etl_dlyt2_1 A T D X VDD VSS
*.PININFO A:I T:I D:I X:O VDD:B VSS:B
MN1A n1 A ns1 VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
MN1B ns1 A VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
MP1A n1 A ps1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MP1B ps1 A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MN2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MT_n1 n1 T D VSS sg13_lv_nmos w=0.15u l=0.50u ng=1
MT_X X T D VSS sg13_lv_nmos w=0.15u l=0.50u ng=1
.ENDS etl_dlyt2_1
