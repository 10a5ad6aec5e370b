* Second simulation of a good cell's test nMOS in test mode: MT_X fights X high, while MT_n1 leaks
* a little current from D into n1, which its stage holds at 0 V
.lib {models} mos_{process}
.temp {temp}
Vnode node 0 {node}
Vn1 n1 0 0
Vgate gate 0 {vdd}
Vd d 0 {d}
XMT_X node gate d 0 sg13_lv_nmos w=0.15u l=0.5u
XMT_n1 n1 gate d 0 sg13_lv_nmos w=0.15u l=0.5u
.control
op
let fight_ua = i(Vd) * 1e6
print fight_ua
.endc
.end
