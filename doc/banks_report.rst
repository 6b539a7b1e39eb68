MSB and LSB banks report
========================

This report gives the design, sign-off and measured capacitance and loss of
the two switched banks of the DCO core, ``msb_bank`` and ``lsb_bank``. Each
holds 31 switched units in five binary bits and one dummy, with an inverter
for each bit and the off-state bias supply. The plan of the banks is that of
the rosctank architecture (sections The block, Device stress, and Cells and
sign-off). The unit cells and their figures are those of the units report.

The banks
---------

Both banks come from one schematic writer and one layout script. The
schematic is ``templates/bank.spice.j2``, written by
``python3 -m rosctank.bank`` with the sizes of ``drivers`` and ``half`` in
``design/dco_core.yaml``. Bit k drives 2^k units. Each bit has one inverter
of sg13_lv devices (0.5 um NMOS, 1.0 um PMOS, 0.13 um long) that runs from
the half rail HALF and drives the BIAS net of its units, while the unit's
BIT input is the code bit itself. A high bit therefore puts the gates of its
switches at VDD and their terminals at VSS, and a low bit puts the gates at
VSS and the terminals at HALF through the units' rppd. The dummy has BIT at
VSS and BIAS at HALF. HALF is two matched 0.5 by 4 um PMOS diodes, each in
its own well with its bulk on its source, and a 20 um square cap_cmim to
VSS. This is the wiring of the banks in the ``dco_core`` schematic, whose
template is not changed here, except that each bank has a half rail of its
own where the core's schematic shares one. No instance carries a
multiplier.

.. list-table:: Ports of msb_bank and lsb_bank
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - P, N
     - inout
     - tank nodes, the rails that run through the bank
   * - B0 to B4
     - input
     - bank code, binary, a high bit adds capacitance
   * - VDD
     - supply
     - supply of the half rail
   * - VSS
     - supply
     - ground, the inverters' sources and every substrate tie

The layout is ``layout/bank.py``, run as
``layout/draw layout/bank.py -rd cell=msb_bank -rd out=build/gds/msb_bank.gds``
(and the same for ``lsb_bank``). It draws the unit with ``layout/units.py``
and places 16 units in a row on each side of the tank's rails. The rails run
along the whole cell on the tank's stack, P on TopMetal2 over N on
TopMetal1, each 10 um wide. A TopMetal2 tooth of the P rail reaches each P plate through two
TopVia2 cuts, and each N plate rises into the N rail on TopMetal1. The
inverters, the half-rail diodes and the half-rail capacitor stand at the
left end, and the ports P and N are the right end of the rails. The layout
notes (Layouts, Cells) describe the floorplan and the labels.

Sign-off
--------

signoff's drc, lvs and pex pass on both banks. They were run on a copy of
the configuration, ``build/dco_banks.toml``, which holds ``msb_unit``,
``lsb_unit``, ``msb_bank`` and ``lsb_bank`` with the ports of the table
above, by
``taskset -c 2,3 signoff run build/dco_banks.toml --only drc,lvs,pex -j 1``.
lvs matches 173 devices and 9 ports in each bank. A copy of the whole
configuration with the two banks added, ``build/dco_full.toml``, passed drc,
lvs and pex on all seven laid-out cells in the same way. The kit's deck checks the
latch-up rules. Each unit has its own ptap1, and the inverters stand on a
row of them.

.. list-table:: Sign-off figures
   :header-rows: 1

   * - Cell
     - Size (um)
     - area_um2
     - wiring_fF
   * - msb_bank
     - 341.48 by 55.415
     - 18923
     - 1311
   * - lsb_bank
     - 247.48 by 55.415
     - 13714
     - 972.2

The wiring figure of pex counts every pair of nets. Most of it lies between
the units' inner nets and VSS and between neighbouring code and bias tracks. The part that loads the tank is given under
Wiring.

Driven bench
------------

``python3 -m rosctank.bankbench CELL`` extends the driven unit bench of the
units report to a bank. It drives P and N in antiphase with the unit
bench's drive (the regulator's joint at the run's point, 0.2 V peak on each
side, 4.9 GHz), holds VDD at the point's supply and B0 to B4 at VDD or VSS,
and runs 10 periods to settle and 4 that are analysed at 1/400 of a period.
The differential capacitance and conductance come from the fundamentals of
the differential voltage and current, as in the unit bench. Each run covers
code 0, every carry (codes 2^k - 1 and 2^k for k = 0 to 4) and code 31, ten
transients in all. The bench prints the figures below and keeps them in
``figures.json`` in its run folder.

.. list-table:: Figures of the bank bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - cN_ff, gN_us
     - differential capacitance and conductance at code N
   * - stepK_ff
     - carry step of bit K, c at code 2^K less c at code 2^K - 1
   * - span_ff
     - c at code 31 less c at code 0
   * - half_low, half_high
     - least and greatest mean of HALF over VDD in the analysed window
   * - ms_per_point
     - CPU time of the ten transients over their timepoints

It exits with status 1 when a carry step is not positive or HALF leaves 0.4
to 0.6 of VDD, with status 2 for a missing or unreadable input and with
status 3 for a failed simulation. The schematic runs include the bank's and
the unit's schematics from ``build/schematic``, and the extracted runs take
signoff's pex netlist of the bank.

.. code-block:: sh

   python3 -m rosctank.bank --out build/schematic
   python3 -m rosctank.netlist --out build/schematic
   taskset -c 2,3 python3 -m rosctank.bankbench CELL --corner CORNER -j 2 --dir build/banks/CELL/CORNER
   taskset -c 2,3 python3 -m rosctank.bankbench CELL --corner CORNER -j 2 \
       --netlist build/banks_netlists/CELL.spice --dir build/banks_extracted/CELL/CORNER

``build/banks_netlists/CELL.spice`` is a copy of
``build/signoff/dco_banks/netlists/CELL.spice`` from the sign-off run above.
Both banks ran at typ, slow and fast on both netlists. Every carry step is
positive and HALF lies between 0.4999 and 0.5001 of VDD in every run. A
schematic run took 0.76 to 0.93 ms of CPU per timepoint and an extracted one
2.1 to 3.5 ms.

Measured figures
----------------

The tables hold the figures of those twelve runs for each bank, as
``python3 -m rosctank.bankbench table CELL typ slow fast`` prints them from
the runs' ``figures.json``.

.. list-table:: msb_bank differential capacitance (fF)
   :header-rows: 1

   * - Code
     - typ schematic
     - typ extracted
     - slow schematic
     - slow extracted
     - fast schematic
     - fast extracted
   * - 0
     - 116.65
     - 275.34
     - 121.45
     - 282.92
     - 112.13
     - 267.65
   * - 1
     - 127.53
     - 284.69
     - 133.58
     - 293.42
     - 121.74
     - 275.82
   * - 2
     - 138.42
     - 293.97
     - 145.72
     - 303.87
     - 131.35
     - 283.93
   * - 3
     - 149.30
     - 303.31
     - 157.85
     - 314.37
     - 140.96
     - 292.10
   * - 4
     - 160.18
     - 312.58
     - 169.99
     - 324.80
     - 150.57
     - 300.19
   * - 7
     - 192.83
     - 340.55
     - 206.40
     - 356.25
     - 179.39
     - 324.65
   * - 8
     - 203.71
     - 349.82
     - 218.53
     - 366.69
     - 189.00
     - 332.74
   * - 15
     - 279.89
     - 415.03
     - 303.48
     - 440.02
     - 256.25
     - 389.74
   * - 16
     - 290.78
     - 424.33
     - 315.61
     - 450.48
     - 265.86
     - 397.85
   * - 31
     - 454.02
     - 564.28
     - 497.64
     - 607.85
     - 409.98
     - 520.18

.. list-table:: msb_bank differential conductance (uS)
   :header-rows: 1

   * - Code
     - typ schematic
     - typ extracted
     - slow schematic
     - slow extracted
     - fast schematic
     - fast extracted
   * - 0
     - 419.8
     - 301.1
     - 387.4
     - 283.6
     - 450.2
     - 315.6
   * - 1
     - 417.4
     - 303.1
     - 394.6
     - 294.8
     - 443.1
     - 313.3
   * - 2
     - 415.0
     - 304.6
     - 401.9
     - 305.6
     - 436.0
     - 310.5
   * - 3
     - 412.6
     - 306.5
     - 409.1
     - 316.8
     - 429.0
     - 308.2
   * - 4
     - 410.2
     - 307.7
     - 416.4
     - 327.3
     - 421.9
     - 305.2
   * - 7
     - 403.0
     - 313.0
     - 438.1
     - 360.5
     - 400.7
     - 297.7
   * - 8
     - 400.6
     - 314.0
     - 445.3
     - 370.9
     - 393.6
     - 294.6
   * - 15
     - 383.8
     - 325.8
     - 496.0
     - 447.9
     - 344.2
     - 276.7
   * - 16
     - 381.4
     - 326.7
     - 503.3
     - 458.1
     - 337.1
     - 273.5
   * - 31
     - 345.5
     - 351.4
     - 611.9
     - 622.9
     - 231.1
     - 234.4

.. list-table:: msb_bank carry steps (fF)
   :header-rows: 1

   * - Carry
     - typ schematic
     - typ extracted
     - slow schematic
     - slow extracted
     - fast schematic
     - fast extracted
   * - 0 to 1
     - 10.883
     - 9.345
     - 12.135
     - 10.501
     - 9.608
     - 8.173
   * - 1 to 2
     - 10.883
     - 9.281
     - 12.135
     - 10.443
     - 9.608
     - 8.107
   * - 3 to 4
     - 10.883
     - 9.269
     - 12.135
     - 10.436
     - 9.608
     - 8.094
   * - 7 to 8
     - 10.883
     - 9.269
     - 12.135
     - 10.438
     - 9.608
     - 8.092
   * - 15 to 16
     - 10.883
     - 9.292
     - 12.135
     - 10.464
     - 9.608
     - 8.113
   * - span, 0 to 31
     - 337.37
     - 288.93
     - 376.19
     - 324.93
     - 297.84
     - 252.54

.. list-table:: lsb_bank differential capacitance (fF)
   :header-rows: 1

   * - Code
     - typ schematic
     - typ extracted
     - slow schematic
     - slow extracted
     - fast schematic
     - fast extracted
   * - 0
     - 19.58
     - 101.94
     - 20.20
     - 103.13
     - 18.90
     - 100.68
   * - 1
     - 20.03
     - 102.33
     - 20.71
     - 103.54
     - 19.28
     - 101.03
   * - 2
     - 20.48
     - 102.70
     - 21.21
     - 103.94
     - 19.66
     - 101.35
   * - 3
     - 20.93
     - 103.09
     - 21.71
     - 104.35
     - 20.04
     - 101.70
   * - 4
     - 21.38
     - 103.45
     - 22.22
     - 104.74
     - 20.42
     - 102.01
   * - 7
     - 22.73
     - 104.61
     - 23.73
     - 105.96
     - 21.56
     - 103.02
   * - 8
     - 23.18
     - 104.97
     - 24.24
     - 106.35
     - 21.94
     - 103.33
   * - 15
     - 26.33
     - 107.64
     - 27.77
     - 109.18
     - 24.60
     - 105.67
   * - 16
     - 26.78
     - 108.01
     - 28.27
     - 109.57
     - 24.98
     - 105.99
   * - 31
     - 33.53
     - 113.75
     - 35.84
     - 115.65
     - 30.67
     - 111.01

.. list-table:: lsb_bank differential conductance (uS)
   :header-rows: 1

   * - Code
     - typ schematic
     - typ extracted
     - slow schematic
     - slow extracted
     - fast schematic
     - fast extracted
   * - 0
     - 154.4
     - 92.4
     - 154.0
     - 91.9
     - 151.2
     - 91.3
   * - 1
     - 152.1
     - 92.5
     - 153.6
     - 94.1
     - 148.0
     - 90.4
   * - 2
     - 149.7
     - 92.5
     - 153.2
     - 96.0
     - 144.8
     - 89.4
   * - 3
     - 147.3
     - 92.6
     - 152.8
     - 98.2
     - 141.7
     - 88.5
   * - 4
     - 145.0
     - 92.4
     - 152.4
     - 100.0
     - 138.5
     - 87.5
   * - 7
     - 137.9
     - 92.6
     - 151.2
     - 106.2
     - 129.0
     - 84.7
   * - 8
     - 135.5
     - 92.4
     - 150.8
     - 108.0
     - 125.9
     - 83.7
   * - 15
     - 118.9
     - 92.6
     - 147.9
     - 122.3
     - 103.7
     - 77.1
   * - 16
     - 116.5
     - 92.3
     - 147.5
     - 124.0
     - 100.6
     - 76.0
   * - 31
     - 81.0
     - 92.5
     - 141.4
     - 154.7
     - 53.1
     - 61.7

.. list-table:: lsb_bank carry steps (fF)
   :header-rows: 1

   * - Carry
     - typ schematic
     - typ extracted
     - slow schematic
     - slow extracted
     - fast schematic
     - fast extracted
   * - 0 to 1
     - 0.450
     - 0.394
     - 0.504
     - 0.414
     - 0.380
     - 0.347
   * - 1 to 2
     - 0.450
     - 0.368
     - 0.504
     - 0.392
     - 0.380
     - 0.320
   * - 3 to 4
     - 0.450
     - 0.362
     - 0.504
     - 0.388
     - 0.380
     - 0.314
   * - 7 to 8
     - 0.450
     - 0.360
     - 0.504
     - 0.387
     - 0.380
     - 0.312
   * - 15 to 16
     - 0.450
     - 0.367
     - 0.504
     - 0.396
     - 0.380
     - 0.318
   * - span, 0 to 31
     - 13.96
     - 11.81
     - 15.63
     - 12.52
     - 11.77
     - 10.33

Crossings
---------

Both banks also ran at the four crossings of ``spec.yaml`` on both netlists,
by the same commands with ``--corner`` set to the crossing. Every carry step
is positive and HALF lies between 0.4984 and 0.5001 of VDD in every run.

.. list-table:: Banks at the crossings
   :header-rows: 1

   * - Bank
     - Crossing
     - c0 schematic (fF)
     - c0 extracted (fF)
     - c31 schematic (fF)
     - c31 extracted (fF)
     - extracted carry steps (fF)
     - g0 extracted (uS)
     - g31 extracted (uS)
   * - msb_bank
     - slow_cold
     - 120.65
     - 282.15
     - 497.75
     - 608.04
     - 10.46 to 10.53
     - 293.2
     - 488.7
   * - msb_bank
     - fast_hot_low
     - 114.19
     - 269.05
     - 409.95
     - 520.04
     - 8.06 to 8.11
     - 303.3
     - 388.9
   * - msb_bank
     - slow_mos_fast_passives
     - 115.74
     - 270.60
     - 409.88
     - 519.95
     - 8.00 to 8.06
     - 299.5
     - 427.0
   * - msb_bank
     - fast_mos_slow_passives
     - 117.44
     - 279.51
     - 497.99
     - 608.38
     - 10.55 to 10.64
     - 298.2
     - 339.2
   * - lsb_bank
     - slow_cold
     - 20.25
     - 103.14
     - 36.20
     - 116.22
     - 0.402 to 0.434
     - 94.6
     - 131.9
   * - lsb_bank
     - fast_hot_low
     - 18.84
     - 100.67
     - 30.35
     - 110.44
     - 0.300 to 0.325
     - 88.7
     - 97.7
   * - lsb_bank
     - slow_mos_fast_passives
     - 18.86
     - 100.69
     - 30.14
     - 110.11
     - 0.289 to 0.313
     - 88.2
     - 111.5
   * - lsb_bank
     - fast_mos_slow_passives
     - 20.20
     - 103.11
     - 36.70
     - 117.02
     - 0.425 to 0.464
     - 95.2
     - 85.3

Extracted against schematic
---------------------------

``python3 -m rosctank.bankbench table CELL typ slow fast`` also gives the
ratio of extracted to schematic capacitance that lies farthest from 1 over
all codes and corners.

.. list-table:: Largest extracted-to-schematic capacitance ratio
   :header-rows: 1

   * - Bank
     - At typ, slow and fast
     - At the crossings
   * - msb_bank
     - 2.387, code 0 at fast
     - 2.380, code 0 at fast_mos_slow_passives
   * - lsb_bank
     - 5.327, code 0 at fast
     - 5.344, code 0 at fast_mos_slow_passives

The largest ratio of both banks is 5.344, on the LSB bank at code 0 and the
fast MOS and slow passives crossing, and 5.327 over the three corners. It comes almost
wholly from the rails, which hold about 70 fF across P and N in the LSB bank
against the schematic's 19 to 31 fF of units, as the next two sections show.
The extracted carry steps are 0.84 to 0.87 of the schematic ones in the MSB
bank and 0.77 to 0.91 in the LSB bank, close to the ratio of the extracted
and schematic unit steps at typ (0.85 and 0.82).

Against the units
-----------------

The schematic bank equals 32 schematic units. The unit bench on the
schematic at typ (``python3 -m rosctank.unitbench msb_unit --corner typ``,
and the same for lsb_unit) gives an off state of 3.6454 fF for the MSB unit
and 0.6118 fF for the LSB unit, and 32 of them are the banks' 116.65 and
19.58 fF at code 0. The inverters and the half rail therefore hold the
units' states as the unit bench's ideal sources do.

``python3 -m rosctank.bankbench units CELL typ slow fast`` compares the
extracted bank with 32 extracted units, whose figures are those of
``design/unit_figures.yaml`` at the run's cap_cmim corner. It fails when the
span or either end code's conductance lies outside 0.8 to 1.25 of the units'.
The unit figures come from runs at the three corners, so the command refuses
a crossing, whose switches run at another MOS corner or temperature.

.. list-table:: Extracted bank against 32 extracted units
   :header-rows: 1

   * - Bank
     - Corner
     - Excess at code 0 (fF)
     - Excess at code 31 (fF)
     - Span ratio
     - g0 ratio
     - g31 ratio
   * - msb_bank
     - typ
     - 89.02
     - 89.55
     - 1.002
     - 0.997
     - 1.013
   * - msb_bank
     - slow
     - 89.07
     - 89.52
     - 1.001
     - 0.996
     - 1.010
   * - msb_bank
     - fast
     - 88.98
     - 89.56
     - 1.002
     - 0.997
     - 1.016
   * - lsb_bank
     - typ
     - 70.32
     - 70.69
     - 1.032
     - 1.006
     - 1.066
   * - lsb_bank
     - slow
     - 70.32
     - 70.59
     - 1.022
     - 1.002
     - 1.054
   * - lsb_bank
     - fast
     - 70.33
     - 70.72
     - 1.040
     - 1.012
     - 1.077

The excess is the same at both end codes and every corner, so the bank's
wiring adds a fixed capacitance and leaves the steps and the loss of the
units. It is 89.0 fF in the MSB bank and 70.3 fF in the LSB bank, 159 fF for
the two. The core's design file gives the whole tank 30 fF of wiring, 8 fF
of it for the rails through the banks, so these banks take about 150 fF more
of the fixed capacitance than the core's hand equations hold today.

Wiring
------

``python3 -m rosctank.bankbench wiring CELL --pex PEX --gds GDS --rc RC``
reads signoff's pex netlist of the bank, sums the capacitance between the
pieces of each pair of nets, and compares the capacitance between P and N
with a hand estimate from the drawn layout. The hand estimate takes Magic's
figures for the kit's typical stack. The rails are 10 um of TopMetal2 over
TopMetal1 at 12.965 aF/um2 along the drawn rail length. The P plates and
pads that face an N strip within 3 um add 162.172 aF/um of facing length
over their spacing plus 0.343 um. The P rail's edge over each N strip that
leaves it adds 44.735 aF/um, and the N rail's edge under each P tooth adds
33.071 aF/um. The command fails when the extraction lies outside 0.7 to 1.4
of the hand estimate, which a factor of 2 either way leaves.

.. list-table:: Wiring capacitance of the extracted banks (fF)
   :header-rows: 1

   * - Figure
     - msb_bank
     - lsb_bank
   * - rail length (um)
     - 341.48
     - 247.48
   * - rails by hand, P to N
     - 44.27
     - 32.09
   * - facing plates and pads by hand, P to N
     - 7.81
     - 4.63
   * - rail edges by hand, P to N
     - 9.50
     - 6.43
   * - hand estimate, P to N
     - 61.57
     - 43.15
   * - extracted, P to N
     - 68.08
     - 51.13
   * - extracted over hand
     - 1.106
     - 1.185
   * - extracted, P to VSS
     - 45.68
     - 36.48
   * - extracted, N to VSS
     - 60.92
     - 43.43
   * - differential, Cpn + Cp Cn / (Cp + Cn)
     - 94.19
     - 70.96

The differential figure of the pex netlist is the excess that the driven
bench measured within 6 % (89.0 fF) and 1 % (70.3 fF), although the pex
figure also counts the units' own wiring, which the excess leaves out. The
stacked rails cost 0.13 fF/um across P and N by hand, and about as much
again from N and P to VSS, so each bank's wiring follows its length. In an
earlier drawing each P plate rose on a TopMetal1 strip beside the N strip to
a pad short of the N rail, and the P to N capacitance was 58.2 fF in the LSB
bank and 80.3 fF in the MSB bank. The cuts now sit on the plate.

Rail resistance
---------------

signoff's pex extracts wire resistance where the ``[[cell]]`` sets
``parasitics = "rc"``. A second copy of the configuration,
``build/dco_banks_rc.toml``, sets it on both banks, and
``taskset -c 2,3 signoff run build/dco_banks_rc.toml --only pex -j 1``
wrote netlists with 1008 resistors (MSB) and 756 (LSB). The wiring command
solves the resistor network of each rail and gives the resistance from the
port to the top plate of every unit on that rail. The hand estimate is the
rail's sheet resistance (11 mOhm/sq on TopMetal2, 18 mOhm/sq on TopMetal1,
Magic's typical figures) over the squares from the port's centre to the
farthest tooth, plus 1.1 Ohm for each TopVia2 cut over the cuts of a tooth on
P. The command fails outside 0.7 to 1.4 of the hand estimate.

.. list-table:: Rail resistance from the port to the units (Ohm)
   :header-rows: 1

   * - Figure
     - msb_bank
     - lsb_bank
   * - port to farthest tooth (um)
     - 295.8
     - 204.5
   * - P, farthest unit
     - 0.913
     - 0.810
   * - P, mean over the units
     - 0.751
     - 0.696
   * - P, hand estimate
     - 0.875
     - 0.775
   * - N, farthest unit
     - 0.572
     - 0.449
   * - N, mean over the units
     - 0.310
     - 0.265
   * - N, hand estimate
     - 0.532
     - 0.368

Most of the P path is the two TopVia2 cuts of each unit, 0.55 Ohm. In the
earlier drawing, with one cut on a pad beside the N strip, the P path was
1.48 Ohm to the farthest MSB unit. Against the 59 Ohm on-resistance of an
MSB switch (``design/units.yaml``) the rails add less than 2 %.

Not run
-------

The extracted banks are set against their units at typ, slow and fast only.
The bank bench measures no device stress and no mismatch,
which the unit bench and the units report give for one unit. The inverters
and the half rail were simulated only holding a code, and no code step in
time was run. The bench is not a ``[[bench]]`` of the sign-off
configuration, and no fault of the requirements is planted in the banks.
The banks have no LEF view. The driven bench on the netlists with wire
resistance was started at typ on the LSB bank and stopped, because one code
had not finished after 3 minutes of CPU against about 12 seconds on the
netlist without it, so the rails' resistance enters this report through the
resistor network alone.
