* hierarchy: a top cell over two levels of own cells, for the flattener's tests
.subckt leaf A B VSS
XM A B MID VSS sg13_lv_nmos w=1u l=0.13u ng=1
XR MID VSS VSS rppd w=0.5u l=2u b=0
.ends leaf

.subckt middle IN OUT VDD VSS
XL1 IN INNER VSS leaf
XL2 INNER OUT VSS leaf
XP OUT IN VDD VDD sg13_lv_pmos
+ w=2u l=0.13u ng=1
.ends middle

.subckt top P N VDD VSS
XMID P N VDD VSS middle
XC N 0 cap_cmim w=5u l=5u
XG P N 0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends top
