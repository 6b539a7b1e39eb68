* wrong_ports: an instance with one node fewer than its cell's ports
.subckt leaf A B VSS
XM A B A VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends leaf
.subckt top P N VDD VSS
XL P N leaf
.ends top
