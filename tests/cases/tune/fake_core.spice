* A stand-in for dco_core with dco_core's ports, for the tune bench's driven run: MSB0 switches
* 20 fF and LSB0 switches 2 fF across OUTP and OUTN, beside 100 fF and 10 kOhm that stay.
.subckt dco_core VDD VSS IBIAS EN MSB0 MSB1 MSB2 MSB3 MSB4 LSB0 LSB1 LSB2 LSB3 LSB4 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 OUTP OUTN VDDB CKP CKN
CFIXED OUTP OUTN 100f
RFIXED OUTP OUTN 10k
CMSB OUTP MSB_PLATE 20f
SMSB MSB_PLATE OUTN MSB0 VSS bank
RMSB MSB_PLATE VSS 1g
CLSB OUTP LSB_PLATE 2f
SLSB LSB_PLATE OUTN LSB0 VSS bank
RLSB LSB_PLATE VSS 1g
RIBIAS IBIAS VSS 10k
RCKP CKP VSS 1meg
RCKN CKN VSS 1meg
.model bank sw vt=0.6 vh=0.1 ron=1 roff=1e12
.ends dco_core
