* {{ name }}: two inductor2 spirals in series between P and N, joint on VDD
.subckt {{ name }} P N VDD VSS
XLP P VDD VSS inductor2 w={{ l.w_um }}u s={{ l.s_um }}u d={{ l.d_um }}u nr_r={{ l.turns }}
XLN N VDD VSS inductor2 w={{ l.w_um }}u s={{ l.s_um }}u d={{ l.d_um }}u nr_r={{ l.turns }}
.ends {{ name }}
