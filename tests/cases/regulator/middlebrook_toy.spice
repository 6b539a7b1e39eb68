toy loop for Middlebrook's probe: gain 100 through 1 kOhm into 1 nF, loaded by 1 kOhm on the sense side
E1 INT 0 0 SENSE 100
RO INT TAP 1k
CL TAP 0 1n
RL SENSE 0 1k
VPROBE SENSE TAP dc 0 ac 1
IPROBE 0 SENSE dc 0 ac 0
.control
set wr_singlescale
set wr_vecnames
ac dec 5 1e3 1e8
let ratio = -v(TAP) / v(SENSE)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
alter VPROBE acmag = 0
alter IPROBE acmag = 1
ac dec 5 1e3 1e8
let probe_re = real(i(VPROBE))
let probe_im = imag(i(VPROBE))
wrdata middlebrook_toy.dat ac1.ratio_re ac1.ratio_im probe_re probe_im
.endc
.end
