* {{ name }}: two minimum MOS capacitors in series through BITN
.subckt {{ name }} P N BITN VSS
XMP BITN P BITN VSS sg13_lv_nmos w={{ u.device_w_um }}u l={{ u.device_l_um }}u ng=1
XMN BITN N BITN VSS sg13_lv_nmos w={{ u.device_w_um }}u l={{ u.device_l_um }}u ng=1
.ends {{ name }}
