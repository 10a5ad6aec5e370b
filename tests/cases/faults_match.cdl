* Stand-in test-mode cell for matching extracted transistors to the schematic: an inverter with two
* parallel nMOS of different widths and one test nMOS from X to D
.SUBCKT etl_dlyt2_1 A T D X VDD VSS
*.PININFO A:I T:I D:I X:O VDD:B VSS:B
MN1 X A VSS VSS sg13_lv_nmos w=0.35u l=0.13u ng=1
MN2 X A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MP X A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
MT X T D VSS sg13_lv_nmos w=0.15u l=0.50u ng=1
.ENDS etl_dlyt2_1
