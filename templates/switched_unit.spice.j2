* {{ name }}: two cap_cmim in series with one switch, rppd blocking resistors
.subckt {{ name }} P N BIT BIAS VSS
XCP P PLATE_P cap_cmim w={{ u.cmim_w_um }}u l={{ u.cmim_l_um }}u
XCN N PLATE_N cap_cmim w={{ u.cmim_w_um }}u l={{ u.cmim_l_um }}u
XSW PLATE_P BIT PLATE_N VSS sg13_lv_nmos w={{ u.switch_w_um }}u l={{ u.switch_l_um }}u ng={{ u.switch_fingers }}
XRP PLATE_P BIAS VSS rppd w={{ u.resistor_w_um }}u l={{ u.resistor_l_um }}u b={{ u.resistor_bends }}
XRN PLATE_N BIAS VSS rppd w={{ u.resistor_w_um }}u l={{ u.resistor_l_um }}u b={{ u.resistor_bends }}
.ends {{ name }}
