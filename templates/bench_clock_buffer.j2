{{ cell }} {{ case }} driven at {{ frequency }} Hz
.include {{ header }}
.include {{ netlist }}

* the tank node about its DC level, decaying at {{ damping }} per second
VDDB VDDB 0 dc {vdd}
VIN IN 0 dc {{ dc_level }} sin({{ dc_level }} {{ amplitude }} {{ frequency }} 0 {{ damping }} 0)
XDUT {{ connections | join(' ') }} {{ cell }}

* the divider's first inverter, on a source of its own at VDDB so that idd is the cell's
VLOAD VLOAD 0 dc {vdd}
XLN LOAD CK 0 0 sg13_lv_nmos w={{ load.nmos_w_um }}u l={{ load.l_um }}u ng=1
XLP LOAD CK VLOAD VLOAD sg13_lv_pmos w={{ load.pmos_w_um }}u l={{ load.l_um }}u ng=1

.options {{ options }}

.control
tran {{ step }} {{ stop }} 0 {{ step }}
rusage tranpoints trantime
let idd = -i(vddb)
let iin = -i(vin)
set wr_singlescale
set wr_vecnames
wrdata {{ data }} {{ vectors | join(' ') }}
.endc
.end
