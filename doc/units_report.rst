Units report
============

This report gives the measured capacitance, loss, device stress, mismatch
and simulation cost of the three bank unit cells of the DCO core. The sizes
and their hand calculation are in ``design/units.yaml``. The bank plan and
the limits are those of the rosctank architecture (sections The block,
Device stress, Fine-bank matching and Benches).

The units
---------

Each unit sits between the tank nodes P and N. A high bit adds capacitance
in every bank, so the on state of each unit holds more capacitance than its
off state.

.. list-table:: States of the units
   :header-rows: 1

   * - Cell
     - Ports
     - On state (high bit)
     - Off state (low bit)
   * - msb_unit
     - P N BIT BIAS VSS
     - BIT at VDD, BIAS at VSS
     - BIT at VSS, BIAS at VDD/2
   * - lsb_unit
     - P N BIT BIAS VSS
     - BIT at VDD, BIAS at VSS
     - BIT at VSS, BIAS at VDD/2
   * - fine_unit
     - P N BITN VSS
     - BITN at VSS
     - BITN at VDD

Driven bench
------------

The bench holds the unit in one state and drives P and N in antiphase about
a common mode of VDD, with the amplitude and frequency of the ``drive`` and
``basis`` entries of ``design/units.yaml``. The transient runs 10 periods to
settle and 4 more that are analysed, at a fixed step of 1/400 of a period.
The fundamentals of the differential voltage Vd = v(P) - v(N) and of the
differential current Id = (i(P) - i(N))/2, both into the unit, are taken by
Fourier over the last 4 periods. Their ratio Y = Id/Vd gives the
differential capacitance Im(Y)/w and the differential conductance Re(Y).
A capacitance from either side to ground counts half, as it does across the
tank.

Halving the step or the window moved no capacitance by more than 0.01 %.
Against a deck of ideal elements (``tests/cases/units/ideal_capacitor.spice``,
10 fF across the pair and 2 fF from each side to ground) the extraction
gives 11.0002 fF and 10.000 uS for 11 fF and 10 uS.

The bench is ``python3 -m rosctank.unitbench CELL``, one ``[[bench]]`` per
cell in ``signoff/dco.toml``. It writes its decks from
``templates/bench_unit.j2`` with signoff's corner header and netlist, runs
ngspice with one thread in ``$SIGNOFF_DIR``, and prints the figures below.
Given ``--corner``, it runs outside signoff with its own header, from the
corners of ``spec.yaml``, in ``build/units/CELL/CORNER``.

.. list-table:: Figures of each unit bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - c_on_ff, c_off_ff
     - differential capacitance in the on and off states
   * - step_ff
     - c_on_ff less c_off_ff
   * - step_mhz
     - step at 4.9 GHz in the first-cut tank of 1.4 nH, f dC/(2 C)
   * - g_on_us, g_off_us
     - differential conductance in each state
   * - vstress_on_v, vstress_off_v, vstress_v
     - largest voltage between any two terminals of any sg13_lv device in
       each state, and the greater of the two
   * - ms_per_point
     - CPU time of both transients over their timepoints, from ngspice's
       rusage
   * - c_hand_ff, hand_ratio
     - msb_unit only, the on-state capacitance of two cap_cmim in series by
       hand and the measured value over it

The bench exits with status 1 and names the fault when a step is not
positive, when the MSB hand ratio lies outside 0.8 to 1.25, or when a
device sees more than 1.65 V. A missing or unreadable input exits with
status 2 and a failed simulation with status 3. The figures are printed
before the verdict, and ``figures.json`` in the run folder keeps them with
the stress of each device.

Capacitance and loss
--------------------

The schematic figures were made by
``signoff sim signoff/dco.toml msb_unit lsb_unit fine_unit --schematic -j 3 --out build/signoff/units_schematic``.

.. list-table:: Schematic netlists
   :header-rows: 1

   * - Cell
     - Corner
     - C on (fF)
     - C off (fF)
     - Step (fF)
     - Step (MHz)
     - G on (uS)
     - G off (uS)
   * - msb_unit
     - typ
     - 14.53
     - 3.407
     - 11.12
     - 36.16
     - 10.7
     - 27.7
   * - msb_unit
     - slow
     - 15.93
     - 3.534
     - 12.4
     - 40.31
     - 19.3
     - 25.5
   * - msb_unit
     - fast
     - 13.11
     - 3.294
     - 9.818
     - 31.92
     - 6.99
     - 29.7
   * - lsb_unit
     - typ
     - 1.066
     - 0.6988
     - 0.367
     - 1.193
     - 2.36
     - 10.2
   * - lsb_unit
     - slow
     - 1.147
     - 0.6894
     - 0.4577
     - 1.488
     - 4.22
     - 11.1
   * - lsb_unit
     - fast
     - 0.9721
     - 0.6972
     - 0.275
     - 0.894
     - 1.5
     - 9.02
   * - fine_unit
     - typ
     - 0.1553
     - 0.09781
     - 0.05751
     - 0.187
     - 0.0306
     - 0.0121
   * - fine_unit
     - slow
     - 0.1471
     - 0.0947
     - 0.05239
     - 0.1703
     - 0.0274
     - 0.0114
   * - fine_unit
     - fast
     - 0.1629
     - 0.1011
     - 0.06181
     - 0.201
     - 0.0336
     - 0.0129

The extracted figures were made by
``signoff sim signoff/dco.toml msb_unit lsb_unit fine_unit -j 3 --out build/signoff/units_extracted``,
which simulates signoff's extraction of ``build/gds/CELL.gds``. That netlist
equals the one that ``signoff extract signoff/dco.toml`` writes.

.. list-table:: Extracted netlists
   :header-rows: 1

   * - Cell
     - Corner
     - C on (fF)
     - C off (fF)
     - Step (fF)
     - Step (MHz)
     - G on (uS)
     - G off (uS)
   * - msb_unit
     - typ
     - 15.13
     - 5.665
     - 9.461
     - 30.76
     - 10.9
     - 19.7
   * - msb_unit
     - slow
     - 16.53
     - 5.883
     - 10.64
     - 34.6
     - 19.6
     - 18.6
   * - msb_unit
     - fast
     - 13.71
     - 5.446
     - 8.264
     - 26.87
     - 7.12
     - 20.6
   * - lsb_unit
     - typ
     - 1.361
     - 1.011
     - 0.3501
     - 1.138
     - 2.61
     - 6.34
   * - lsb_unit
     - slow
     - 1.433
     - 1.033
     - 0.4002
     - 1.301
     - 4.5
     - 6.6
   * - lsb_unit
     - fast
     - 1.271
     - 0.9859
     - 0.2851
     - 0.9268
     - 1.69
     - 5.91
   * - fine_unit
     - typ
     - 0.3701
     - 0.3324
     - 0.03775
     - 0.1227
     - 0.0165
     - 0.00736
   * - fine_unit
     - slow
     - 0.3646
     - 0.3302
     - 0.03439
     - 0.1118
     - 0.0149
     - 0.00695
   * - fine_unit
     - fast
     - 0.3752
     - 0.3347
     - 0.04057
     - 0.1319
     - 0.018
     - 0.0078

Every step is positive at every corner on both netlists.

Hand check of the MSB unit
--------------------------

Two cap_cmim of 4.35 um square in series give 14.54 fF at cap_typ, from
1.5 fF/um2 of area and 40 aF/um of fringe. cornerCAP.lib scales the area
term by 1.1 at cap_wcs and 0.9 at cap_bcs and leaves the fringe, and the
bench applies the same scales. The on-state capacitance lies within 0.2 %
of the hand value on the schematic and within 4.5 % on the extracted
netlist, whose tank wiring adds to it. The check's window of 0.8 to 1.25
rejects a doubled or halved value and the off-state value, which is
below 0.4 of it on either netlist.

Device stress
-------------

The stress figures below are from the same runs at fast, where VDD is
1.32 V. The limit is 1.65 V.

.. list-table:: Largest voltage across any device at fast (V)
   :header-rows: 1

   * - Cell
     - On, schematic
     - Off, schematic
     - On, extracted
     - Off, extracted
   * - msb_unit
     - 1.324
     - 0.819
     - 1.324
     - 0.794
   * - lsb_unit
     - 1.330
     - 0.744
     - 1.331
     - 0.729
   * - fine_unit
     - 1.520
     - 1.520
     - 1.520
     - 1.520

An on switch has its gate at VDD and its terminals at VSS, so it sees VDD
and the small swing coupled through the cap_cmim. An off switch with its
terminals at VDD/2 stays below 0.82 V. The fine unit's gate swings to VDD
plus the 0.2 V amplitude, against BITN at VSS in the on state and against
the substrate in the off state, so it sets the bank's share of
``osc.vstress_v`` at 1.52 V.

Fine unit Monte Carlo
---------------------

This is the first recorded attempt on specification row 6. It changes
nothing in the bank plan, the unit or its drive. The samples were run by
``python3 -m rosctank.montecarlo --run``, which calls
``signoff sim signoff/dco.toml fine_unit --corner typ --samples 30 -j 3 --schematic``
with its output in ``build/signoff/units_mc``, and by
``python3 -m rosctank.montecarlo --run --extracted --out build/signoff/units_mc_extracted``.
signoff runs each sample with the kit's ``*_mismatch`` libraries and
``.option seed`` equal to ``SIGNOFF_SEED``, which runs from 1 to 30 when
no ``--seed`` is given. Both states of one sample use the same seed on the
same devices, so they draw the same mismatch. An off-state deck set to the
on state gave the on-state waveforms bit for bit.

The sample count and the limits of 0.5 to 1.5 LSB are read from the rows
fine_step_min and fine_step_max of ``spec.yaml``. In the 8-bit binary bank
the 127 to 128 step turns 255 units over, so its sigma is sqrt(255) unit
sigmas, in LSB when divided by the mean unit step. The chance that one
sample holds that step within the limits follows from the normal
distribution, and the chance that all 30 do is its 30th power. The interval
of the unit sigma is the 90 % chi-square interval of 30 samples.

.. list-table:: Fine unit step under mismatch, typ, 30 samples
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - mean step (aF)
     - 56.64
     - 37.74
   * - unit sigma (aF)
     - 1.940
     - 1.399
   * - unit sigma (%)
     - 3.43
     - 3.71
   * - unit sigma, 90 % interval (%)
     - 2.83 to 4.38
     - 3.06 to 4.74
   * - sigma of the 127 to 128 step (LSB)
     - 0.547
     - 0.592
   * - one sample within 0.5 to 1.5 LSB
     - 0.639
     - 0.602
   * - all 30 samples within 0.5 to 1.5 LSB
     - 1.5e-6
     - 2.4e-7
   * - the same over the sigma's interval
     - 4.0e-9 to 8.6e-5
     - 5.3e-10 to 1.7e-5

The unit sigma lies inside the 2.8 to 4.5 % of the design review (finding 3),
and the attempt confirms its analysis. Even at the lower end of either
interval the chance of meeting row 6 stays below 1e-4. The other carries
add to the miss, since the 63 to 64 step alone has a sigma of sqrt(127)
unit sigmas. At the review's own lower bound of 2.8 % the chance is
1.04e-4 rather than below 1e-4.

Simulation cost
---------------

``python3 -m rosctank.unitcost --netlists build/units/extracted`` times
driven transients of the extracted units, after
``signoff extract signoff/dco.toml msb_unit lsb_unit fine_unit --to build/units/extracted``.
It runs each unit alone and then an array with the device count of the
core, 32 MSB and 32 LSB units and enough fine units for 600 PSP devices,
half of each kind on. The decks are those of the unit bench, with one
thread and reltol=1e-4. The CPU time and the timepoint count come from
ngspice's rusage (``Transient analysis time`` and ``Transient
timepoints``).

.. list-table:: CPU time per transient timepoint, typ
   :header-rows: 1

   * - Netlist
     - PSP devices
     - ms per timepoint
     - Scaled to 600 PSP devices (ms)
   * - msb_unit alone
     - 4
     - 0.066
     - 9.9
   * - lsb_unit alone
     - 1
     - 0.032
     - 19.3
   * - fine_unit alone
     - 2
     - 0.032
     - 9.6
   * - array of 32 MSB, 32 LSB and 220 fine units
     - 600
     - 8.76
     - 8.76

The array holds 128 cap_cmim, 128 rppd and 3,464 parasitic elements, and
ran 5,608 timepoints in 49.1 s. A repeat of the command with
``--dir build/units/cost_repeat`` took 9.95 ms a timepoint, and a run with
``--options reltol=1e-3 --dir build/units/cost_reltol3`` took 10.98 ms, so
the figure moves by about a quarter with the load on the machine.

A single unit's time per timepoint is mostly the simulator's fixed cost, so
its scaling by device count is coarse and overstates the LSB unit. The
array is the estimate of the core, 8.8 to 11 ms a timepoint, against the
9.4 ms of the design review (finding 6). At these figures the 8 minutes
that the CI budget gives osc and tune at three corners on two cores buy
87,000 to 110,000 timepoints.

Sign-off integration
--------------------

``signoff sim`` runs the three ``[[bench]]`` entries at every corner, on
the schematic with ``--schematic`` and on the extracted netlist without it,
and with ``--samples`` it runs the mismatch samples. ``signoff run``
accepts the entries but runs none of them, since no row of the locked
specification names their figures. Its spec check notes "not run, as no
row uses them: msb_unit, lsb_unit, fine_unit". A ``[[goal]]`` on such a
figure does not start the bench either. The unit figures are therefore
made by ``signoff sim`` and recorded here.

Findings
--------

The LSB unit's step is 0.35 fF, or 1.14 MHz at typ on the extracted
netlist, against the first-cut target of 0.92 fF and 3 MHz. Its 10 kOhm
blocking resistors lie far below the 120 kOhm reactance of the switch's
own capacitance, so the off-state plates stay near AC ground and the
off-state capacitance stays high.

The off MSB unit is lossy. At typ its conductance is 19.7 uS on the
extracted netlist and 27.7 uS on the schematic, a unit Q of about 9 and
3.8. The 31 off units of the bank add 0.6 to 0.86 mS across the tank,
against the 2.6 mS of the first-cut Rp of 390 Ohm.

The extracted fine unit's step is 34 % below the schematic's. The
extraction sets the kit's ``pre_layout=0``, which changes the model's
charge length (dlq) and overlap (lov). A copy of the schematic with
``pre_layout=0`` on both devices, run by
``python3 -m rosctank.unitbench fine_unit --corner typ --netlist COPY``,
gives the extracted step of 37.75 aF. The extracted figure is the one to
use, and the fine bank's 255 steps span about 31 MHz at typ rather than
the 38 MHz of the first cut.
