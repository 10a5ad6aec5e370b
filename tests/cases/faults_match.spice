* The stand-in of faults_match.cdl as the extractor may write it: X1 with its drain first, X0, X2 and X3
* with their source first
.subckt etl_dlyt2_1 A T D X VDD VSS
X0 VSS A X VSS sg13_lv_nmos ad=0.13p pd=1.1u as=0.13p ps=1.1u w=0.74u l=0.13u pre_layout=0
X1 X A VSS VSS sg13_lv_nmos ad=60f pd=1.0u as=60f ps=1.0u w=0.35u l=0.13u pre_layout=0
X2 VDD A X VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1.12u l=0.13u pre_layout=0
X3 D T X VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=0.5u pre_layout=0
Cw0 X VSS 0.8e-15
.ends etl_dlyt2_1
