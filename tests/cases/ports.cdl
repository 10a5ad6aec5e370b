* port lists for the netlist reader tests

.SUBCKT etl_case_cell A X
+ VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS etl_case_cell

.SUBCKT etl_case_kit_order X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS etl_case_kit_order

.SUBCKT etl_case_no_pininfo A X VDD VSS
*.PININFO A:I
MN1 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS etl_case_no_pininfo

.SUBCKT etl_case_no_x A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS etl_case_no_x

.SUBCKT etl_case_bad_direction A X VDD VSS
*.PININFO A:I X:0 VDD:B VSS:B
MN1 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP1 X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS etl_case_bad_direction

.SUBCKT etl_case_empty
.ENDS etl_case_empty
