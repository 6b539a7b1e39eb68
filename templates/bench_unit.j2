{{ cell }} {{ state }} driven at {{ frequency }} Hz
.include {{ header }}
.include {{ netlist }}

* antiphase drive about the common mode
.param vcm={{ common_mode }} amp={{ amplitude }}
VP P 0 dc {vcm} sin({vcm} {amp} {{ frequency }} 0 0 0)
VN N 0 dc {vcm} sin({vcm} {amp} {{ frequency }} 0 0 180)

* state of the unit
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
wrdata {{ data }} {{ vectors | join(' ') }}
.endc
.end
