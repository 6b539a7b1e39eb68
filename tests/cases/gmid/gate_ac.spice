gate capacitance of both sg13_lv devices by an AC drive of the gate, L = 0.2 um, W = 64 um in 16 fingers, the tables' device
.include header.spice

Xn dn gn 0 0 sg13_lv_nmos w=64u l=0.2u ng=16
vgn gn 0 dc 0.59 ac 1
vdn dn 0 dc 0.63

vtop top 0 dc 1.32
Xp dp gp top top sg13_lv_pmos w=64u l=0.2u ng=16
vgp top gp dc 0.59 ac 1
vdp top dp dc 0.63

.control
set wr_singlescale
set wr_vecnames
ac lin 1 1e6 1e6
let nmos = abs(imag(i(vgn))) / (2 * pi * 1e6)
let pmos = abs(imag(i(vgp))) / (2 * pi * 1e6)
wrdata gate_ac.dat nmos pmos
.endc
.end
