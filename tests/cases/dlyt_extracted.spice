* Test-mode cell case in the form that signoff extract writes: two test nMOS on T, six delay-path devices
.subckt etl_dlyt2_1 A T D X VDD VSS
X0 n1 T D VSS sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.5u pre_layout=0
X1 VDD A ps1 VDD sg13_lv_pmos ad=0.2079p pd=1.53u as=45f ps=0.68u w=0.5u l=0.13u pre_layout=0
X2 VSS A ns1 VSS sg13_lv_nmos ad=0.13805p pd=1.15u as=31.5f ps=0.53u w=0.35u l=0.13u pre_layout=0
X3 X n1 VSS VSS sg13_lv_nmos ad=0.13105p pd=1.15u as=0.13805p ps=1.15u w=0.74u l=0.13u pre_layout=0
X4 ps1 A n1 VDD sg13_lv_pmos ad=45f pd=0.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X5 X n1 VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.2079p ps=1.53u w=1.12u l=0.13u pre_layout=0
X6 ns1 A n1 VSS sg13_lv_nmos ad=31.5f pd=0.53u as=0.119p ps=1.38u w=0.35u l=0.13u pre_layout=0
X7 D T X VSS sg13_lv_nmos ad=55.5f pd=0.74u as=0.13105p ps=1.15u w=0.15u l=0.5u pre_layout=0
Cw0 n1 VSS 1.2e-15
Cw1 X VSS 0.8e-15
.ends etl_dlyt2_1
