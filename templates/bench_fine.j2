fine_bank driven at {{ frequency }} Hz through {{ count }} codes
.include {{ header }}
{% for netlist in netlists -%}
.include {{ netlist }}
{% endfor %}
VDD VDD 0 dc {vdd}

* antiphase drive about the joint, at the oscillator's amplitude and frequency
.param vcm={{ common_mode }} amp={{ amplitude }}
VP OUTP 0 dc {vcm} sin({vcm} {amp} {{ frequency }} 0 0 0)
VN OUTN 0 dc {vcm} sin({vcm} {amp} {{ frequency }} 0 0 180)

* codes {{ code_text }}, each bit stepping between VSS and VDD
{% for bit in bits -%}
VFINE{{ bit.index }} FINE{{ bit.index }} 0 pwl(
{% for line in bit.lines -%}
+ {{ line }}
{% endfor -%}
+ )
{% endfor %}
XDUT {{ connections | join(' ') }} {{ cell }}

.options {{ options }}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
rusage tranpoints trantime
let ip = -i(vp)
let in = -i(vn)
set wr_singlescale
set wr_vecnames
wrdata {{ data }} v(OUTP) v(OUTN) ip in
.endc
.end
