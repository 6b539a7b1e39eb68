ideal capacitor driven in antiphase at 4.9 GHz
* 10 fF across the pair and 2 fF from each side to ground give 11 fF
* differential, and 100 kOhm across the pair gives 10 uS
VP P 0 dc 1.2 sin(1.2 0.2 4.9g 0 0 0)
VN N 0 dc 1.2 sin(1.2 0.2 4.9g 0 0 180)
CD P N 10f
CP P 0 2f
CN N 0 2f
RD P N 100k

.control
tran 0.5p 1.6327n 0 0.5p
rusage tranpoints trantime
let ip = -i(vp)
let in = -i(vn)
set wr_singlescale
set wr_vecnames
wrdata ideal_capacitor.dat v(p) v(n) ip in
.endc
.end
