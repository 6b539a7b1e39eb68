{{ cell }} at code {{ code }} driven at {{ frequency }} Hz
.include {{ header }}
{% for netlist in netlists -%}
.include {{ netlist }}
{% endfor %}
* antiphase drive about the common mode
.param vcm={{ common_mode }} amp={{ amplitude }}
VP P 0 dc {vcm} sin({vcm} {amp} {{ frequency }} 0 0 0)
VN N 0 dc {vcm} sin({vcm} {amp} {{ frequency }} 0 0 180)

* supply and code
VVDD VDD 0 dc {vdd}
{% for net, value in controls.items() -%}
V{{ net }} {{ net }} 0 dc {{ '{' }}{{ value }}{{ '}' }}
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
wrdata {{ data }} v(p) v(n) ip in v(xdut.half)
.endc
.end
