dco_core tune driven at {{ runs | length }} codes
.include {{ header }}
{% for netlist in netlists -%}
.include {{ netlist }}
{% endfor %}
* supplies, and IBIAS from a supply of its own as in the osc bench
VDD VDD 0 dc {vdd}
VDDB VDDB 0 dc {vdd}
VIBIAS IBIAS_SUPPLY 0 dc {vdd}
IBIAS IBIAS_SUPPLY IBIAS dc {{ ibias }}

* EN low, so the tank does not oscillate on its own
VEN EN 0 dc 0

* antiphase drive about the common mode, its first half cycle at half amplitude so that the
* spirals' current and the floating plates start at their mean
.param vcm={{ common_mode }} amp={{ amplitude }} drive={{ frequency }}
BP OUTP_DRIVE 0 V = {vcm} + {amp}*sin(2*pi*{drive}*time)*(1 - 0.5*u({0.5/drive} - time))
BN OUTN_DRIVE 0 V = {vcm} - {amp}*sin(2*pi*{drive}*time)*(1 - 0.5*u({0.5/drive} - time))
VP OUTP_DRIVE OUTP dc 0
VN OUTN_DRIVE OUTN dc 0

* each bit follows VDD through a gain of 1 or 0, which .control alters from code to code
{% for node, level in runs[0].levels -%}
E{{ node }} {{ node }} 0 VDD 0 {{ level }}
{% endfor %}
XDUT {{ connections | join(' ') }} dco_core

* the divider's first inverter on each clock, on a supply at VDDB's voltage of its own
VLOAD VLOAD 0 dc {vdd}
XLOADP_N LOADP CKP 0 0 sg13_lv_nmos w={{ load.nmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADP_P LOADP CKP VLOAD VLOAD sg13_lv_pmos w={{ load.pmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADN_N LOADN CKN 0 0 sg13_lv_nmos w={{ load.nmos_w_um }}u l={{ load.l_um }}u ng=1
XLOADN_P LOADN CKN VLOAD VLOAD sg13_lv_pmos w={{ load.pmos_w_um }}u l={{ load.l_um }}u ng=1

.options {{ options }}

* one transient a code, each from the operating point of its own code
.control
set wr_singlescale
set wr_vecnames
{% for run in runs -%}
* {{ run.name }}
{% for node, level in run.levels -%}
alter e{{ node | lower }} gain = {{ level }}
{% endfor -%}
tran {{ step }} {{ stop }} 0 {{ step }}
rusage tranpoints time
let ip = i(VP)
let in = i(VN)
wrdata {{ run.data }} v(OUTP) v(OUTN) ip in
destroy all
{% endfor -%}
.endc
.end
