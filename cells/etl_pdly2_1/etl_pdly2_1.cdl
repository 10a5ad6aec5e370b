* etl_pdly2_1 programmable delay cell, X follows A after the tap that S1:S0 selects
* input buffer from A to t0, and three equal delay elements from t0 to t3, each a stacked delay inverter
* and an inverter
* load on t3: the next element's input gates, held at the rails
* select inverters: S0 once for each first-level mux, S1 once
* transmission-gate 4:1 mux: t0 and t1 onto m0 and t2 and t3 onto m1 by S0, then m0 and m1 onto y by S1
* output inverter pair, the last sized as sg13g2_inv_1

.SUBCKT etl_pdly2_1 A S0 S1 X VDD VSS
*.PININFO A:I S0:I S1:I X:O VDD:B VSS:B
MN1 a1 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MP1 a1 A VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
MN2 t0 a1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP2 t0 a1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MND1A e1 t0 nd1 VSS sg13_lv_nmos w=0.15u l=0.20u ng=1
MND1B nd1 t0 VSS VSS sg13_lv_nmos w=0.15u l=0.20u ng=1
MPD1A e1 t0 pd1 VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
MPD1B pd1 t0 VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
MNB1 t1 e1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPB1 t1 e1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MND2A e2 t1 nd2 VSS sg13_lv_nmos w=0.15u l=0.20u ng=1
MND2B nd2 t1 VSS VSS sg13_lv_nmos w=0.15u l=0.20u ng=1
MPD2A e2 t1 pd2 VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
MPD2B pd2 t1 VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
MNB2 t2 e2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPB2 t2 e2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MND3A e3 t2 nd3 VSS sg13_lv_nmos w=0.15u l=0.20u ng=1
MND3B nd3 t2 VSS VSS sg13_lv_nmos w=0.15u l=0.20u ng=1
MPD3A e3 t2 pd3 VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
MPD3B pd3 t2 VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
MNB3 t3 e3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPB3 t3 e3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNL1 VSS t3 nl VSS sg13_lv_nmos w=0.15u l=0.20u ng=1
MNL2 nl t3 VSS VSS sg13_lv_nmos w=0.15u l=0.20u ng=1
MPL1 VDD t3 pl VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
MPL2 pl t3 VDD VDD sg13_lv_pmos w=0.30u l=0.20u ng=1
MNS0 s0b S0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPS0 s0b S0 VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
MNS0C s0c S0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPS0C s0c S0 VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
MNS1 s1b S1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MPS1 s1b S1 VDD VDD sg13_lv_pmos w=0.22u l=0.13u ng=1
MNG00 m0 s0b t0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPG00 m0 S0 t0 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNG01 m0 S0 t1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPG01 m0 s0b t1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNG02 m1 s0c t2 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPG02 m1 S0 t2 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNG03 m1 S0 t3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPG03 m1 s0c t3 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNG10 y s1b m0 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPG10 y S1 m0 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNG11 y S1 m1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPG11 y s1b m1 VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNY yb y VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MPY yb y VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
MNX X yb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
MPX X yb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ENDS etl_pdly2_1
