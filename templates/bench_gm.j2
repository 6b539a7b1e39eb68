gm_cell at the balance point, OUTP and OUTN held at the joint and IBIAS fed
.include {{ header }}
.include {{ netlist }}

* IBIAS from a supply of its own
VIBIAS IBIAS_SUPPLY 0 dc {vdd}
IBIAS IBIAS_SUPPLY IBIAS dc {{ ibias }}

* both tank nodes at the joint, with a differential AC drive of 1 V
VP OUTP 0 dc {{ joint }} ac 0.5
VN OUTN 0 dc {{ joint }} ac 0.5 180

XDUT {{ connections | join(' ') }} {{ cell }}

.control
op
let supply_a = -i(VP) - i(VN)
let tail_v = v({{ tail_node }})
let tail_gate_v = v({{ tail_gate_node }})
let tail_vdsat_v = {{ vdsat }}
{% for name, vectors in sums -%}
let {{ name }} = 0
{% for vector in vectors -%}
let {{ name }} = {{ name }} + abs({{ vector }})
{% endfor -%}
{% endfor -%}
print supply_a tail_v tail_gate_v tail_vdsat_v {{ sums | map(attribute=0) | join(' ') }}
ac lin 1 {{ frequency }} {{ frequency }}
let differential = (i(VN) - i(VP)) / 2
let g_diff_s = real(differential)
let c_diff_f = imag(differential) / (2 * {{ pi }} * {{ frequency }})
print g_diff_s c_diff_f
.endc
.end
