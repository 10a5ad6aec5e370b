* Second simulation of two faults of etl_dlyt2_1 in test mode (A=1, T=1, D=0): the output pMOS stuck open
* through 10 Mohm in series with its X terminal, and the first-stage nMOS at VSS stuck on through 1 ohm
* across its channel; the cell is written from its schematic, and D is held at the bench's level
.lib {models} mos_{process}
.temp {temp}

.subckt cell A T D X VDD VSS
XMN1A n1 A ns1 VSS sg13_lv_nmos w=0.35u l=0.13u
XMN1B ns1 A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XMP1A n1 A ps1 VDD sg13_lv_pmos w=0.50u l=0.13u
XMP1B ps1 A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMN2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMT_n1 n1 T D VSS sg13_lv_nmos w=0.15u l=0.50u
XMT_X X T D VSS sg13_lv_nmos w=0.15u l=0.50u
.ends cell

.subckt cell_open A T D X VDD VSS
XMN1A n1 A ns1 VSS sg13_lv_nmos w=0.35u l=0.13u
XMN1B ns1 A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
XMP1A n1 A ps1 VDD sg13_lv_pmos w=0.50u l=0.13u
XMP1B ps1 A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMN2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 x_open n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
Ropen X x_open 10meg
XMT_n1 n1 T D VSS sg13_lv_nmos w=0.15u l=0.50u
XMT_X X T D VSS sg13_lv_nmos w=0.15u l=0.50u
.ends cell_open

.subckt cell_on A T D X VDD VSS
XMN1A n1 A ns1 VSS sg13_lv_nmos w=0.35u l=0.13u
XMN1B ns1 A VSS VSS sg13_lv_nmos w=0.35u l=0.13u
Ron ns1 VSS 1
XMP1A n1 A ps1 VDD sg13_lv_pmos w=0.50u l=0.13u
XMP1B ps1 A VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XMN2 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XMP2 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XMT_n1 n1 T D VSS sg13_lv_nmos w=0.15u l=0.50u
XMT_X X T D VSS sg13_lv_nmos w=0.15u l=0.50u
.ends cell_on

* capture stage with the sizes of sg13g2_inv_1
.subckt capture A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends capture

Vss VSS 0 0
Vdd VDD 0 {vdd}
Va a 0 {vdd}
Vt t 0 {vdd}
Vd d 0 {d}

Vgood vdd_good 0 {vdd}
Xgood a t d x_good vdd_good VSS cell
Xcap_good x_good y_good VDD VSS capture

Vopen vdd_open 0 {vdd}
Xopen a t d x_open vdd_open VSS cell_open
Xcap_open x_open y_open VDD VSS capture

Von vdd_on 0 {vdd}
Xon a t d x_on vdd_on VSS cell_on
Xcap_on x_on y_on VDD VSS capture

.control
op
let good_v = v(y_good)
let open_v = v(y_open)
let on_v = v(y_on)
let good_ua = -i(Vgood) * 1e6
let open_ua = -i(Vopen) * 1e6
let on_ua = -i(Von) * 1e6
print good_v open_v on_v good_ua open_ua on_ua
.endc
.end
