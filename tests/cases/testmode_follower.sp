* Second simulation of the output nMOS opened at 10 Mohm: the test nMOS lifts X from D as a source follower
.lib {models} mos_{process}
.temp {temp}
Vgate gate 0 {vdd}
Vd d 0 {d}
XMT d gate x 0 sg13_lv_nmos w=0.15u l=0.5u
Ropen x 0 10meg
.control
op
let x_v = v(x)
print x_v
.endc
.end
