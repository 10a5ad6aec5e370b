* etl_hold_1 four-stage hold-padding cell, X follows A
* stage 1 minimum inverter, stages 2 and 3 long-channel delay inverters, stage 4 output inverter sized as sg13g2_inv_1

.SUBCKT etl_hold_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 n1 A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP1 n1 A VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MN2 n2 n1 VSS VSS sg13_lv_nmos w=0.30u l=0.72u ng=1
MP2 n2 n1 VDD VDD sg13_lv_pmos w=0.30u l=0.72u ng=1
MN3 n3 n2 VSS VSS sg13_lv_nmos w=0.30u l=0.72u ng=1
MP3 n3 n2 VDD VDD sg13_lv_pmos w=0.30u l=0.72u ng=1
MN4 X n3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP4 X n3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS etl_hold_1
