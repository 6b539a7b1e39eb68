* dco_core: NMOS cross pair on an NMOS tail, two-spiral tank on the regulated centre tap, three banks and two clock buffers
.subckt dco_core VDD VSS IBIAS EN {% for k in range(5) %}MSB{{ k }} {% endfor %}{% for k in range(5) %}LSB{{ k }} {% endfor %}{% for k in range(8) %}FINE{{ k }} {% endfor %}OUTP OUTN VDDB CKP CKN

* tank and centre tap
XTANK OUTP OUTN TAP VSS tank
XREGULATOR VDD VSS EN IBIAS TAP TAP tap_regulator

* tail mirror, its gate filter and the cross pair
XDIODE IBIAS IBIAS VSS VSS sg13_lv_nmos w={{ tail.diode_w_um }}u l={{ tail.diode_l_um }}u ng=1
XFILTER_R IBIAS TAIL_GATE VSS rppd w={{ filter.resistor_w_um }}u l={{ filter.resistor_l_um }}u b={{ filter.resistor_bends }}
XFILTER_C TAIL_GATE VSS cap_cmim w={{ filter.cap_w_um }}u l={{ filter.cap_l_um }}u
XTAIL TAIL TAIL_GATE VSS VSS sg13_lv_nmos w={{ tail.diode_w_um * tail.copies }}u l={{ tail.diode_l_um }}u ng={{ tail.copies }}
XPAIR_P OUTP OUTN TAIL VSS sg13_lv_nmos w={{ pair.w_um }}u l={{ pair.l_um }}u ng={{ pair.fingers }}
XPAIR_N OUTN OUTP TAIL VSS sg13_lv_nmos w={{ pair.w_um }}u l={{ pair.l_um }}u ng={{ pair.fingers }}

* off-state bias rail at VDD/2, two matched PMOS diodes
XHALF_UP HALF HALF VDD VDD sg13_lv_pmos w={{ half.pmos_w_um }}u l={{ half.pmos_l_um }}u ng=1
XHALF_DOWN VSS VSS HALF HALF sg13_lv_pmos w={{ half.pmos_w_um }}u l={{ half.pmos_l_um }}u ng=1
XHALF_C HALF VSS cap_cmim w={{ half.cap_w_um }}u l={{ half.cap_l_um }}u

{% for bank in ("msb", "lsb") -%}
{% set name = bank | upper -%}
* {{ bank }} bank: bit k drives 2^k units, BIAS from an inverter on the half rail
{% for k in range(5) -%}
X{{ name }}_DRIVE{{ k }}_P {{ name }}_BIAS{{ k }} {{ name }}{{ k }} HALF HALF sg13_lv_pmos w={{ drivers.pmos_w_um }}u l={{ drivers.l_um }}u ng=1
X{{ name }}_DRIVE{{ k }}_N {{ name }}_BIAS{{ k }} {{ name }}{{ k }} VSS VSS sg13_lv_nmos w={{ drivers.nmos_w_um }}u l={{ drivers.l_um }}u ng=1
{% for index in range(2 ** k) -%}
X{{ name }}{{ k }}_{{ index }} OUTP OUTN {{ name }}{{ k }} {{ name }}_BIAS{{ k }} VSS {{ bank }}_unit
{% endfor -%}
{% endfor -%}
X{{ name }}_DUMMY OUTP OUTN VSS HALF VSS {{ bank }}_unit

{% endfor -%}
* fine bank: bit k drives 2^k units through an inverter, a high bit pulls BITN low
{% for k in range(8) -%}
{% set fingers = fine_drivers.fingers[k] -%}
XFINE_DRIVE{{ k }}_P FINE_BITN{{ k }} FINE{{ k }} VDD VDD sg13_lv_pmos w={{ "%g" | format(fine_drivers.pmos_w_um * fingers) }}u l={{ fine_drivers.l_um }}u ng={{ fingers }}
XFINE_DRIVE{{ k }}_N FINE_BITN{{ k }} FINE{{ k }} VSS VSS sg13_lv_nmos w={{ "%g" | format(fine_drivers.nmos_w_um * fingers) }}u l={{ fine_drivers.l_um }}u ng={{ fingers }}
{% for index in range(2 ** k) -%}
XFINE{{ k }}_{{ index }} OUTP OUTN FINE_BITN{{ k }} VSS fine_unit
{% endfor -%}
{% endfor -%}
XFINE_DUMMY OUTP OUTN VDD VSS fine_unit

* clock buffers on VDDB
XBUFFER_P OUTP CKP VDDB VSS clock_buffer
XBUFFER_N OUTN CKN VDDB VSS clock_buffer
.ends dco_core
