* {{ name }}: 255 fine units in eight binary bits, each bit's BITN driven by its own inverter from VDD, and one dummy unit
.subckt {{ name }} {{ ports | join(" ") }}
{% for k in range(bits) %}
* bit {{ k }}: a high FINE{{ k }} pulls BITN{{ k }} low and inverts {{ 2 ** k }} unit{{ "s" if k else "" }}
{% set fingers = drivers.fingers[k] -%}
XDRIVE{{ k }}_P BITN{{ k }} FINE{{ k }} VDD VDD sg13_lv_pmos w={{ "%g" | format(drivers.pmos_w_um * fingers) }}u l={{ drivers.l_um }}u ng={{ fingers }}
XDRIVE{{ k }}_N BITN{{ k }} FINE{{ k }} VSS VSS sg13_lv_nmos w={{ "%g" | format(drivers.nmos_w_um * fingers) }}u l={{ drivers.l_um }}u ng={{ fingers }}
{% for index in range(2 ** k) -%}
XUNIT{{ k }}_{{ index }} P N BITN{{ k }} VSS fine_unit
{% endfor -%}
{% endfor %}
* dummy with BITN held high
XDUMMY P N VDD VSS fine_unit
.ends {{ name }}
