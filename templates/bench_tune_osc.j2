dco_core tune at {{ label }}
.include {{ header }}
{% for netlist in netlists -%}
.include {{ netlist }}
{% endfor %}
* supplies, and IBIAS from a supply of its own as in the osc bench
VDD VDD 0 dc {vdd}
VDDB VDDB 0 dc {vdd}
VIBIAS IBIAS_SUPPLY 0 dc {vdd}
IBIAS IBIAS_SUPPLY IBIAS dc {{ ibias }}

* EN high from the operating point, which holds the regulator, the tail filter and HALF settled
VEN EN 0 dc {vdd}

* {{ label }}: MSB {{ code[0] }}, LSB {{ code[1] }}, FINE {{ code[2] }}
{% for node, level in levels -%}
V{{ node }} {{ node }} 0 dc {{ '{vdd}' if level else '0' }}
{% endfor %}
* the kick, a short differential current pulse across the tank
IKICK OUTP OUTN dc 0 pulse(0 {{ kick }} {{ kick_at }} {{ edge }} {{ edge }} {{ width }} 1)

XDUT {{ connections | join(' ') }} dco_core

* the divider's first inverter on each clock, on a supply at VDDB's voltage of its own
VLOAD VLOAD 0 dc {vdd}
XLOADP_N LOADP CKP 0 0 sg13_lv_nmos w={{ load.nmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADP_P LOADP CKP VLOAD VLOAD sg13_lv_pmos w={{ load.pmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADN_N LOADN CKN 0 0 sg13_lv_nmos w={{ load.nmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADN_P LOADN CKN VLOAD VLOAD sg13_lv_pmos w={{ load.pmos_w_um }}u l={{ load.l_um }}u ng=1

.options {{ options }}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
rusage tranpoints time
set wr_singlescale
set wr_vecnames
wrdata {{ data }} v(OUTP) v(OUTN)
.endc
.end
