dco_core {{ part }} at {{ code }} driven at {{ frequency }} Hz
.include {{ header }}
{% for netlist in netlists -%}
.include {{ netlist }}
{% endfor %}
* supplies, and IBIAS from a supply of its own
VDD VDD 0 dc {vdd}
VDDB VDDB 0 dc {vdd}
VIBIAS IBIAS_SUPPLY 0 dc {vdd}
IBIAS IBIAS_SUPPLY IBIAS dc {{ ibias }}
VEN EN 0 dc {{ enable }}

* {{ code }}: MSB, LSB and FINE bits
{% for node, level in code_levels -%}
V{{ node }} {{ node }} 0 dc {{ level }}
{% endfor %}
* antiphase drive at the oscillation's common mode, amplitude and frequency
.param vcm={{ common_mode }} amp={{ amplitude }}
VP OUTP 0 dc {vcm} sin({vcm} {amp} {{ frequency }} 0 0 0)
VN OUTN 0 dc {vcm} sin({vcm} {amp} {{ frequency }} 0 0 180)

XDUT {{ connections | join(' ') }} dco_core

* the divider's first inverter on each clock
VLOAD VLOAD 0 dc {vdd}
XLOADP_N LOADP CKP 0 0 sg13_lv_nmos w={{ load.nmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADP_P LOADP CKP VLOAD VLOAD sg13_lv_pmos w={{ load.pmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADN_N LOADN CKN 0 0 sg13_lv_nmos w={{ load.nmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADN_P LOADN CKN VLOAD VLOAD sg13_lv_pmos w={{ load.pmos_w_um }}u l={{ load.l_um }}u ng=1

.options {{ options }}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
rusage tranpoints trantime
let ip = -i(VP)
let in = -i(VN)
set wr_singlescale
set wr_vecnames
wrdata {{ data }} v(OUTP) v(OUTN) ip in
.endc
.end
