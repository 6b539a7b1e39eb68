* A netlist without fine_bank, for the fine bench's input check.
.subckt fine_unit P N BITN VSS
CUNIT P N 50a
.ends fine_unit
