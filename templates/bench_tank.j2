tank of two inductor2 spirals and {{ capacitance }} F across P and N
.include {{ model }}
.temp {{ temperature }}

* the spirals in series with their joint on VDD
VDD VDD 0 dc {{ vdd }}
XLP P VDD 0 inductor2 {{ instance }}
XLN N VDD 0 inductor2 {{ instance }}
CT P N {{ capacitance }}

* one ampere into P and out of N, so v(P) - v(N) is the tank's impedance
IDRIVE N P dc 0 ac 1

.control
ac lin {{ points }} {{ start }} {{ stop }}
let impedance = mag(v(p) - v(n))
meas ac f0_sim max_at impedance
meas ac rp_sim max impedance
let f0_sim_ghz = f0_sim*1e-9
let rp_sim_ohm = rp_sim
print f0_sim_ghz rp_sim_ohm
.endc
.end
