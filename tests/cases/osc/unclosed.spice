* unclosed: a subcircuit without .ends
.subckt top P N VDD VSS
XG P N 0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
