{%- macro mos(name, d, g, s, b, kind) -%}
{%- set x = devices[name] -%}
X{{ name | upper }} {{ d }} {{ g }} {{ s }} {{ b }} sg13_lv_{{ kind }} w={{ x.w_um | um }} l={{ x.l_um | um }} ng={{ x.ng }}
{%- endmacro -%}
{%- macro stacked(name, d, g, s, b) -%}
{%- set x = devices[name] -%}
{%- for index in range(x.stack) -%}
{%- set top = d if index == 0 else name | upper ~ "_" ~ index -%}
{%- set bottom = s if index == x.stack - 1 else name | upper ~ "_" ~ (index + 1) -%}
{%- if not loop.first %}
{% endif -%}
X{{ name | upper }}{{ index if x.stack > 1 else "" }} {{ top }} {{ g }} {{ bottom }} {{ b }} sg13_lv_nmos w={{ x.w_um | um }} l={{ x.l_um | um }} ng={{ x.ng }}
{%- endfor -%}
{%- endmacro -%}
{%- macro resistor(name, a, b) -%}
{%- set x = devices[name] -%}
X{{ name | upper }} {{ a }} {{ b }} VSS rppd w={{ x.w_um | um }} l={{ x.l_um | um }} b={{ x.bends }}
{%- endmacro -%}
* {{ name }}: centre-tap regulator, pass sg13_lv_pmos from VDD to TAP, feedback taken at SENSE
.subckt {{ name }} VDD VSS EN NBIAS TAP SENSE
* enable
{{ mos("enable_p", "ENB", "EN", "VDD", "VDD", "pmos") }}
{{ mos("enable_n", "ENB", "EN", "VSS", "VSS", "nmos") }}

* reference: a copy of IBIAS through the replica diode
{{ stacked("reference_sink", "PBIAS", "NBIAS", "VSS", "VSS") }}
{{ mos("reference_diode_p", "PBIAS", "PBIAS", "VDD", "VDD", "pmos") }}
{{ mos("reference_source", "REPLICA", "PBIAS", "VDD", "VDD", "pmos") }}
{{ stacked("replica", "REPLICA", "REPLICA", "VSS", "VSS") }}

* sense: the rppd drop below the joint
{{ resistor("sense_resistor", "SENSE", "SENSED") }}
{{ stacked("sense_sink", "SENSED", "NBIAS", "VSS", "VSS") }}

* error amplifier
{{ mos("bias_pass", "NBIAS", "EN", "NTAIL", "VSS", "nmos") }}
{{ mos("bias_clear", "NTAIL", "ENB", "VSS", "VSS", "nmos") }}
{{ mos("tail", "COMMON", "NTAIL", "VSS", "VSS", "nmos") }}
{{ mos("input_sense", "LOAD_SENSE", "SENSED", "COMMON", "VSS", "nmos") }}
{{ mos("input_reference", "LOAD_REF", "REPLICA", "COMMON", "VSS", "nmos") }}
{{ mos("load_sense", "LOAD_SENSE", "LOAD_SENSE", "VDD", "VDD", "pmos") }}
{{ mos("load_reference", "LOAD_REF", "LOAD_REF", "VDD", "VDD", "pmos") }}
{{ mos("output_source", "GATE", "LOAD_SENSE", "VDD", "VDD", "pmos") }}
{{ mos("turn_source", "TURN", "LOAD_REF", "VDD", "VDD", "pmos") }}
{{ mos("turn_diode", "TURN", "TURN", "VSS", "VSS", "nmos") }}
{{ mos("output_sink", "GATE", "TURN", "VSS", "VSS", "nmos") }}
{{ mos("gate_off", "GATE", "EN", "VDD", "VDD", "pmos") }}

* pass device, compensation and decoupling
{{ mos("pass", "TAP", "GATE", "VDD", "VDD", "pmos") }}
XCOMPENSATION GATE TAP cap_cmim w={{ devices.compensation.w_um | um }} l={{ devices.compensation.l_um | um }}
{% for index in range(devices.decoupling.count) -%}
XDECOUPLING{{ index }} TAP VSS cap_cmim w={{ devices.decoupling.w_um | um }} l={{ devices.decoupling.l_um | um }}
{% endfor -%}
.ends {{ name }}
