* {{ name }}: 31 {{ unit }} cells in five binary bits and one dummy, each bit's BIAS driven by an inverter on the half rail
.subckt {{ name }} {{ ports | join(" ") }}

* half rail at VDD/2, two matched PMOS diodes, each in its own well with its bulk on its source
XHALF_UP HALF HALF VDD VDD sg13_lv_pmos w={{ half.pmos_w_um }}u l={{ half.pmos_l_um }}u ng=1
XHALF_DOWN VSS VSS HALF HALF sg13_lv_pmos w={{ half.pmos_w_um }}u l={{ half.pmos_l_um }}u ng=1
XHALF_C HALF VSS cap_cmim w={{ half.cap_w_um }}u l={{ half.cap_l_um }}u
{% for k in range(bits) %}
* bit {{ k }}: a high B{{ k }} pulls BIAS{{ k }} low and turns on {{ 2 ** k }} unit{{ "s" if k else "" }}
XDRIVE{{ k }}_P BIAS{{ k }} B{{ k }} HALF HALF sg13_lv_pmos w={{ drivers.pmos_w_um }}u l={{ drivers.l_um }}u ng=1
XDRIVE{{ k }}_N BIAS{{ k }} B{{ k }} VSS VSS sg13_lv_nmos w={{ drivers.nmos_w_um }}u l={{ drivers.l_um }}u ng=1
{% for index in range(2 ** k) -%}
XUNIT{{ k }}_{{ index }} P N B{{ k }} BIAS{{ k }} VSS {{ unit }}
{% endfor -%}
{% endfor %}
* dummy, off with its plates on the half rail
XDUMMY P N VSS HALF VSS {{ unit }}
.ends {{ name }}
