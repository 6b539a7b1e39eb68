* A stand-in for fine_bank with its ports, for the fine bench's own test: an ideal capacitor across P and N
* that follows the FINE bits, beside 20 fF across the pair, 5 fF from each side to VSS and 200 kOhm that stay.
* Bit k adds 2^k units of 50 aF times 1.2, 0.9, 1.06, 0.97, 1.01, 0.995, 1.002 and 0.999 for k = 0 to 7,
* so that the carry steps C(2^k) - C(2^k - 1) are 60, 30, 62, 26, 58, 34, 56.4 and 37.2 aF and the mean
* step (C(255) - C(0)) / 255 is 12750 aF / 255 = 50 aF.
.subckt fine_bank P N FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 VDD VSS
CFIXED P N 20f
CP P VSS 5f
CN N VSS 5f
RFIXED P N 200k
CBANK P N C='(60a*v(FINE0,VSS) + 90a*v(FINE1,VSS) + 212a*v(FINE2,VSS) + 388a*v(FINE3,VSS)
+ + 808a*v(FINE4,VSS) + 1592a*v(FINE5,VSS) + 3206.4a*v(FINE6,VSS) + 6393.6a*v(FINE7,VSS)) / v(VDD,VSS)'
.ends fine_bank
