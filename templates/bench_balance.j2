dco_core balance point and small-signal tank at {{ code }}
.include {{ header }}
{% for netlist in netlists -%}
.include {{ netlist }}
{% endfor %}
* supplies, and IBIAS from a supply of its own so that idd is the core's
VDD VDD 0 dc {vdd}
VDDB VDDB 0 dc {vdd}
VIBIAS IBIAS_SUPPLY 0 dc {vdd}
IBIAS IBIAS_SUPPLY IBIAS dc {{ ibias }}
VEN EN 0 dc {vdd}

* {{ code }}: MSB, LSB and FINE bits
{% for node, level in code_levels -%}
V{{ node }} {{ node }} 0 dc {{ level }}
{% endfor %}
* one ampere across the tank, so that v(OUTP) - v(OUTN) is its differential impedance
IAC OUTN OUTP dc 0 ac 1

XDUT {{ connections | join(' ') }} dco_core

* the divider's first inverter on each clock
VLOAD VLOAD 0 dc {vdd}
XLOADP_N LOADP CKP 0 0 sg13_lv_nmos w={{ load.nmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADP_P LOADP CKP VLOAD VLOAD sg13_lv_pmos w={{ load.pmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADN_N LOADN CKN 0 0 sg13_lv_nmos w={{ load.nmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADN_P LOADN CKN VLOAD VLOAD sg13_lv_pmos w={{ load.pmos_w_um }}u l={{ load.l_um }}u ng=1

.options {{ options }}

.control
op
let idd_a = -i(VDD)
{% for name, vector in operating -%}
let {{ name }} = {{ vector }}
{% endfor -%}
print idd_a {{ operating | map(attribute=0) | join(' ') }}
ac lin {{ points }} {{ start }} {{ stop }}
let zr = real(v(OUTP) - v(OUTN))
let zi = imag(v(OUTP) - v(OUTN))
set wr_singlescale
set wr_vecnames
wrdata {{ data }} zr zi
.endc
.end
