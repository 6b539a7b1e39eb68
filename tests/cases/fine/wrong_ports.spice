* fine_bank with its supply ports swapped, for the fine bench's port check.
.subckt fine_bank P N FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 VSS VDD
CFIXED P N 20f
.ends fine_bank
