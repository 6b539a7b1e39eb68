* {{ name }}: two inductor2 spirals in series between P and N, joint on VDD
.subckt {{ name }} P N VDD VSS
XLP P VDD VSS inductor2 w={{ inductor.w_um }}u s={{ inductor.s_um }}u d={{ inductor.d_um }}u nr_r={{ inductor.turns }}
XLN N VDD VSS inductor2 w={{ inductor.w_um }}u s={{ inductor.s_um }}u d={{ inductor.d_um }}u nr_r={{ inductor.turns }}
.ends {{ name }}
