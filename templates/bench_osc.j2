dco_core osc at {{ code }}
.include {{ header }}
{% for netlist in netlists -%}
.include {{ netlist }}
{% endfor %}
* supplies, and IBIAS from a supply of its own so that idd is the core's
VDD VDD 0 dc {vdd}
VDDB VDDB 0 dc {vdd}
VIBIAS IBIAS_SUPPLY 0 dc {vdd}
IBIAS IBIAS_SUPPLY IBIAS dc {{ ibias }}

* EN low at the operating point, rising after a short delay
VEN EN 0 dc 0 pulse(0 {vdd} {{ enable_at }} {{ edge }} {{ edge }} 1 2)

* {{ code }}: MSB, LSB and FINE bits
{% for node, level in code_levels -%}
V{{ node }} {{ node }} 0 dc {{ level }}
{% endfor %}
* start-up from seeded current noise across the tank
{{ noise_line }}

XDUT {{ connections | join(' ') }} dco_core

* the divider's first inverter on each clock, on a source at VDDB of its own so that iddb is the block's
VLOAD VLOAD 0 dc {vdd}
XLOADP_N LOADP CKP 0 0 sg13_lv_nmos w={{ load.nmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADP_P LOADP CKP VLOAD VLOAD sg13_lv_pmos w={{ load.pmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADN_N LOADN CKN 0 0 sg13_lv_nmos w={{ load.nmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADN_P LOADN CKN VLOAD VLOAD sg13_lv_pmos w={{ load.pmos_w_um }}u l={{ load.l_um }}u ng=1

.options {{ options }}
{{ seed_line }}

.control
tran {{ step }} {{ stop }} 0 {{ max_step }}
rusage tranpoints trantime
let idd = -i(VDD)
let iddb = -i(VDDB)
set wr_singlescale
set wr_vecnames
wrdata {{ data }} {{ vectors | join(' ') }}
{% for chunk in node_chunks -%}
wrdata {{ chunk.file }} {{ chunk.vectors | join(' ') }}
{% endfor -%}
.endc
.end
