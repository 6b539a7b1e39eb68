* switched unit in the form that signoff extract writes
.subckt switched_case P N BIT BIAS VSS
X0 plate_n BIT plate_p VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.13u
X1 plate_p BIT plate_n VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u
+ w=3u l=0.13u
X2 BIAS plate_n VSS rppd l=10u w=0.5u b=1 ps=0.18u
X3 plate_p BIAS VSS rppd l=10u w=0.5u b=1 ps=0.18u
X4 N plate_n cap_cmim l=4.35u w=4.35u
X5 P plate_p cap_cmim l=4.35u w=4.35u
Cw0 BIAS VSS 1.19e-15
Cw1 N P 2.44e-16
Rfloat0 net_0 0 1e15
.ends switched_case

.subckt pair_case P N BITN VSS
X0 BITN N BITN VSS sg13_lv_nmos w=0.15u l=0.13u
X1 BITN P BITN VSS sg13_lv_nmos w=0.15u l=0.13u
Cw0 N P 1.03e-16
.ends pair_case

.subckt stray_case P N BITN VSS
X0 BITN N BITN VSS sg13_lv_nmos w=0.15u l=0.13u
L0 P N 1n
.ends stray_case
