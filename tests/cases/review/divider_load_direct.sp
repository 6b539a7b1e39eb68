divider inverter driven directly by one tank side
* The input swings 0.2 V about VDD, as one side of the tank does at typ.
* Run from a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2.
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
VDD vdd 0 {vdd}
VIN in 0 sin({vdd} 0.2 4.9g)
XMN out in 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
XMP out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.control
tran 1p 2n
meas tran out_max max v(out) from=1n to=2n
meas tran out_min min v(out) from=1n to=2n
.endc
.end
