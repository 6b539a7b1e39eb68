* clock_buffer of design review case D7: a self-biased inverter and a second inverter, both 2/4 um
.subckt clock_buffer IN CK VDDB VSS
XC IN G cap_cmim w=5u l=5u
XR G M VSS rppd w=0.5u l=10u b=3
XN1 M G VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XP1 M G VDDB VDDB sg13_lv_pmos w=4u l=0.13u ng=4
XN2 CK M VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XP2 CK M VDDB VDDB sg13_lv_pmos w=4u l=0.13u ng=4
.ends clock_buffer
