differential admittance of the cross pair (64 um in 16 fingers, L = 0.13 um) at VGS = VDS = 0.55 V
.include header.spice

* drains and gates at 0.55 V in antiphase, the tail node at VSS as in the tables
XP p n s 0 sg13_lv_nmos w=64u l=0.13u ng=16
XN n p s 0 sg13_lv_nmos w=64u l=0.13u ng=16
VP p 0 dc 0.55 ac 0.5
VN n 0 dc 0.55 ac 0.5 180
VS s 0 dc 0

.control
set wr_singlescale
set wr_vecnames
ac lin 1 5e9 5e9
let current = (i(vn) - i(vp)) / 2
let admittance = current / (v(p) - v(n))
let c_ff = imag(admittance) / (2 * pi * 5e9) * 1e15
let g_ms = real(admittance) * 1e3
wrdata pair_ac.dat c_ff g_ms
.endc
.end
