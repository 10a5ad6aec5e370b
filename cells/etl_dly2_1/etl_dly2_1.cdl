* etl_dly2_1 two-stage delay cell, X follows A
* stage 1 stacked delay inverter, stage 2 output inverter sized as sg13g2_inv_1

.SUBCKT etl_dly2_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1A n1 A ns1 VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
MN1B ns1 A VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
MP1A n1 A ps1 VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MP1B ps1 A VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
MN2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP2 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS etl_dly2_1
