* {{ name }}: NMOS cross pair on an NMOS tail, the tail's mirror diode and the rppd and cap_cmim low-pass on the tail gate
.subckt {{ name }} {{ ports | join(" ") }}

* mirror diode, fed by IBIAS, and the low-pass to the tail gate
XDIODE IBIAS IBIAS VSS VSS sg13_lv_nmos w={{ tail.diode_w_um | um }} l={{ tail.diode_l_um | um }} ng=1
XFILTER_R IBIAS TAIL_GATE VSS rppd w={{ filter.resistor_w_um | um }} l={{ filter.resistor_l_um | um }} b={{ filter.resistor_bends }}
XFILTER_C TAIL_GATE VSS cap_cmim w={{ filter.cap_w_um | um }} l={{ filter.cap_l_um | um }}

* tail, {{ tail.copies }} copies of the diode in one device
XTAIL TAIL TAIL_GATE VSS VSS sg13_lv_nmos w={{ (tail.diode_w_um * tail.copies) | um }} l={{ tail.diode_l_um | um }} ng={{ tail.copies }}

* cross pair
XPAIR_P OUTP OUTN TAIL VSS sg13_lv_nmos w={{ pair.w_um | um }} l={{ pair.l_um | um }} ng={{ pair.fingers }}
XPAIR_N OUTN OUTP TAIL VSS sg13_lv_nmos w={{ pair.w_um | um }} l={{ pair.l_um | um }} ng={{ pair.fingers }}
.ends {{ name }}
