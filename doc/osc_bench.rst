Osc bench
=========

The osc bench starts the whole ``dco_core`` from its EN-low state and
measures current, swing, start-up, device stress and the clock outputs at
the two end codes. It is a Python command bench,
``python3 -m rosctank.oscbench``, that writes its decks from
``templates/bench_osc.j2``, runs each with ngspice on one thread and reads
the waveforms back with ``wrdata``. signoff runs it as the ``[[bench]]``
named osc of ``signoff/dco.toml``, with the corner header, the netlist and
the seed in ``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST`` and ``SIGNOFF_SEED``,
and its folder in ``SIGNOFF_DIR``. ``dco_core`` has no layout yet, so
signoff holds the rows to the schematic. With ``--corner NAME`` the bench
runs at a corner or crossing of ``spec.yaml`` in ``build/osc/NAME``, on the
schematics of ``build/schematic`` and the inductor model
``models/inductor2.spice``, with the seed ``seeds.signoff`` of
``spec.yaml`` or the one given by ``--seed``. signoff leaves
``SIGNOFF_SEED`` empty in a run without mismatch samples, and the bench
then takes the seed of ``spec.yaml`` too.

The deck
--------

.. list-table:: Sources and loads of the deck
   :header-rows: 1

   * - Element
     - Setting
   * - VDD, VDDB
     - the corner's supply
   * - IBIAS
     - an ideal 50 uA source into the IBIAS port, fed from a supply of its
       own, so that the VDD current is the core's alone
   * - EN
     - low at the operating point, rising at 2 ns with 100 ps edges
   * - MSB[4:0], LSB[4:0], FINE[7:0]
     - the code, each bit a DC source at VSS or at the supply
   * - start-up noise
     - trrandom Gaussian current from OUTP to OUTN, 1 uA rms, a new value
       every 100 ps
   * - CKP, CKN loads
     - the divider's first inverter on each clock (sg13_lv, Wn = 2 um,
       Wp = 4 um, L = 0.13 um), on a supply at VDDB's voltage of its own, so
       that the VDDB current is the block's

The operating point is taken with EN low, so the tail's gate filter starts
charged and the joint starts discharged (design review, third round, case
D6). The bench checks at the first timepoint that the filter sits within
5 mV of the tail's diode.

The oscillation starts from the noise source only. trnoise gives another
sequence in each run whatever the seed (design review, finding 7), so the
bench uses trrandom and sets the seed with ``.options seed=N``. A
``set rndseed``, in ``.control`` or in ``.spiceinit``, did not repeat
trrandom in ngspice 45,
and the bench's test runs a small tank twice with one seed to hold this. The
noise level is the probe's. The pn bench, which is to size the tank's noise
sources, is not built yet.

Codes and run length
~~~~~~~~~~~~~~~~~~~~

Each code is one transient. The all-on code sets every MSB and LSB bit high
and FINE to 0, and the all-off code sets every MSB and LSB bit low and FINE
to 255. Swing and start-up are worst at the all-on code and stress at the
all-off code (design review, second round, case D3). The long form adds the
mid code, MSB 16, LSB 16 and FINE 128, with ``--code mid``.

The short form that signoff runs is 52 ns long, with a 10 ps maximum step,
a 5 ps print step and reltol of 1e-3. EN rises at 2 ns, the start-up
allowance is 40 ns after EN, and the window is the last 10 ns, about 46
cycles at the lowest frequency. The allowance comes from a probe of the
schematic at slow with every unit on, where the regulator's soft start held
the joint low for about 25 ns and the envelope reached 90 % at 34 ns after
EN.

A run whose envelope has not settled, because the tank does not oscillate
in the window or its envelope moves by more than 5 % between the window's
first and last quarter, is run once more with the start-up allowance set to
the startup row's limit of 100 ns, 112 ns in all. When that run has not
settled either, t90 is printed as the time from EN to the end of the run, a
lower bound that fails the row, with ``t90_bound`` set to 1.

The short form was cut from the plan's 40 ns window, 82 ns in all, to meet
the plan's CI share. Runs of the full 82 ns at typ with every unit on set
the choices. reltol of 1e-4 with a new noise value every 10 ps took 39,103
timepoints, and reltol of 1e-3 alone 36,376. A noise step of 100 ps alone
took 18,482, since every new value is a breakpoint. With both, the 10 ps
maximum step set the step and the run took 10,666 timepoints. Against the
first run the last moved the swing by +0.7 %, t90 by -0.4 ns, the current
by -0.03 % and the largest device voltage by -4 mV. The 10 ns window then took
6,766 timepoints at slow, where the swing was 1.0194 Vpp against 1.0288 Vpp
with the 40 ns window. The joint still rises there, so the shorter window
reads the swing low, not high.

Devices probed
~~~~~~~~~~~~~~

``rosctank.flatten`` reads the ``.subckt`` definitions of the project's
netlists and walks the hierarchy from ``dco_core`` down to the kit's
devices. It names every node as ngspice does, ``xdut.xmsb4_15.plate_p``
inside a cell and the bench's own node for a port of the core. Every node
that an sg13_lv device touches is saved, 210 vectors for the 656 devices
of the schematic, and written in files of 50 vectors.

Figures
-------

Each figure is printed per code, as ``all_on_NAME`` and ``all_off_NAME``,
and as the worst over both codes under its own name.

.. list-table:: Figures of the osc bench
   :header-rows: 1

   * - Figure
     - Meaning
     - Worst over codes
     - Limit
   * - idd_ma
     - average VDD current over the window, without IBIAS and VDDB
     - largest
     - at most 2.0 mA (row core_current)
   * - iddb_ma
     - average VDDB current over the window
     - largest
     - none
   * - swing_vpp
     - peak-to-peak of OUTP minus OUTN over the window
     - smallest
     - at least 0.6 V (row swing)
   * - t90_ns
     - from the middle of EN's edge to the first half-cycle peak of the
       differential voltage at 90 % of the window's mean peak,
       interpolated between peaks
     - largest
     - at most 100 ns (row startup)
   * - vstress_v
     - largest voltage between any two of gate, drain, source and bulk of
       any sg13_lv device of the core, over the whole run from EN low
     - largest
     - at most 1.65 V (row device_stress)
   * - toggle
     - 1 when CKP and CKN each cross 10 % and 90 % of VDDB in every cycle
       of the window, the cycles taken at the measured f0
     - smallest
     - 1 (the project's own row)
   * - vtap_v
     - the joint's average voltage over the window
     - largest
     - none
   * - vgate_v
     - the regulator amplifier's output, the pass device's gate, averaged
       over the window
     - smallest
     - none

The toggle figure is judged by the row clock_toggle of
``signoff/dco.toml``, which the project adds to the specification's rows.
The per-code figures add ``f0_ghz`` (from the rising zero crossings of the
differential voltage in the window), ``filter_mv``, ``envelope_drift``,
``t90_bound``, ``rerun``, ``run_ns``, ``half_start_v`` and ``half_v`` (the
banks' off-state bias rail at EN low and averaged over the window),
``timepoints`` and ``cpu_s``. The
toggle check asks for 8 points in each cycle of the window, which the
10 ps maximum step gives up to 12 GHz. ``figures.json`` in the run folder also names
the device that sets the stress. The reducer that takes the worst over
codes also takes the worst over corners in
``python3 -m rosctank.oscbench table``. Its test is the target of the
planted fault ``tests/faults/reducer_max_swing.patch``.

A run whose mean half-cycle peak in the window stays under 10 mV counts as
not oscillating. The start-up noise alone gave half-cycle peaks of about
0.2 mV in the slow probe. Its t90 is then
infinite and its toggle 0.

Under signoff the bench exits with 0 once its runs have given every figure,
and prints a missed limit, an unsettled envelope or a missed clock cycle as
a note, since signoff judges the figures and a non-zero exit would void the
run. Outside signoff it exits with 1 on any of these. It exits with 1 in
both when the tail filter is not charged at the first timepoint, with 3
when an ngspice run fails, and with 2 on a missing or garbled file, vector
or setting.

Results
-------

Corners
~~~~~~~

signoff ran the bench on the schematic at typ, slow and fast with

.. code-block:: sh

   taskset -c 0,1 signoff sim signoff/dco.toml osc --schematic -j 2

and the seed 1 of ``spec.yaml``. Every figure meets its row at every corner
(core_current, swing, startup, device_stress and clock_toggle, each met on
the schematic). No run needed the longer rerun.

.. list-table:: Figures per code on the schematic, signoff sim
   :header-rows: 1

   * - Point
     - Code
     - idd_ma
     - iddb_ma
     - swing_vpp
     - t90_ns
     - vstress_v
     - toggle
     - vtap_v
     - vgate_v
     - f0_ghz
   * - typ
     - all-on
     - 1.929
     - 1.431
     - 1.560
     - 26.1
     - 1.330
     - 1
     - 0.952
     - 0.492
     - 4.770
   * - typ
     - all-off
     - 1.923
     - 1.883
     - 1.967
     - 23.2
     - 1.501
     - 1
     - 0.951
     - 0.492
     - 7.121
   * - slow
     - all-on
     - 1.890
     - 1.092
     - 1.019
     - 35.7
     - 1.231
     - 1
     - 0.977
     - 0.183
     - 4.614
   * - slow
     - all-off
     - 1.901
     - 1.392
     - 1.850
     - 29.7
     - 1.456
     - 1
     - 0.976
     - 0.181
     - 7.158
   * - fast
     - all-on
     - 1.906
     - 1.787
     - 1.968
     - 20.5
     - 1.472
     - 1
     - 0.850
     - 0.689
     - 4.905
   * - fast
     - all-off
     - 1.906
     - 2.318
     - 2.001
     - 18.5
     - 1.514
     - 1
     - 0.850
     - 0.689
     - 7.065

.. list-table:: Worst over both codes, against the specification's limits
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Worst
     - Limit
   * - idd_ma
     - 1.929
     - 1.901
     - 1.906
     - 1.929
     - at most 2.0
   * - swing_vpp
     - 1.560
     - 1.019
     - 1.968
     - 1.019
     - at least 0.6
   * - t90_ns
     - 26.1
     - 35.7
     - 20.5
     - 35.7
     - at most 100
   * - vstress_v
     - 1.501
     - 1.456
     - 1.514
     - 1.514
     - at most 1.65
   * - toggle
     - 1
     - 1
     - 1
     - 1
     - 1

The largest device voltage is set at typ by an MSB switch
(``xdut.xmsb4_0.xsw``) at the all-off code, at slow by the cross pair, and
at fast by the last NMOS of the CKP buffer (``xdut.xbuffer_p.xmn3``) at the
all-off code. At slow the regulator is in dropout, with the pass gate at
0.18 V and the joint at 0.977 V. With EN low the tail filter sat within
0.1 mV of the diode at every corner. The envelope moved by less than 2.3 %
over the window in every run.

Crossings
~~~~~~~~~

The short form ran once at each crossing of ``spec.yaml``, as ``make osc``
runs it, with ``python3 -m rosctank.oscbench --corner NAME -j 2``. Every
figure meets its row. At slow and cold the regulator's soft start is
slower, neither code settled within 52 ns, and both reran to 112 ns, with
t90 of 50.6 and 54.8 ns.

.. list-table:: Figures per code on the schematic at the crossings
   :header-rows: 1

   * - Point
     - Code
     - idd_ma
     - iddb_ma
     - swing_vpp
     - t90_ns
     - vstress_v
     - toggle
     - vtap_v
     - vgate_v
     - f0_ghz
   * - slow_cold
     - all-on
     - 1.872
     - 1.107
     - 1.581
     - 54.8
     - 1.363
     - 1
     - 0.980
     - 0.182
     - 4.621
   * - slow_cold
     - all-off
     - 1.868
     - 1.495
     - 2.173
     - 50.6
     - 1.536
     - 1
     - 0.980
     - 0.182
     - 7.120
   * - fast_hot_low
     - all-on
     - 1.983
     - 1.469
     - 1.310
     - 21.4
     - 1.259
     - 1
     - 0.941
     - 0.430
     - 4.940
   * - fast_hot_low
     - all-off
     - 1.974
     - 1.811
     - 1.738
     - 18.5
     - 1.384
     - 1
     - 0.941
     - 0.431
     - 7.083
   * - slow_mos_fast_passives
     - all-on
     - 1.905
     - 1.214
     - 1.261
     - 30.1
     - 1.273
     - 1
     - 0.974
     - 0.190
     - 4.992
   * - slow_mos_fast_passives
     - all-off
     - 1.910
     - 1.466
     - 1.827
     - 25.9
     - 1.439
     - 1
     - 0.974
     - 0.190
     - 7.248
   * - fast_mos_slow_passives
     - all-on
     - 1.930
     - 1.640
     - 1.744
     - 23.9
     - 1.636
     - 1
     - 0.895
     - 0.684
     - 4.566
   * - fast_mos_slow_passives
     - all-off
     - 1.916
     - 2.232
     - 2.067
     - 21.7
     - 1.607
     - 1
     - 0.895
     - 0.685
     - 6.977

At fast and hot at 1.08 V the VDD current comes to 1.983 mA, 17 uA under
the limit. At the fast MOS and slow passives crossing the largest device
voltage is 1.636 V, 14 mV under the limit, on the last NMOS of the CKP
buffer.

Start-up stress
~~~~~~~~~~~~~~~

Where a clock buffer sets the stress, it does so during start-up. The gate
of the buffer's last NMOS (``gn3``) is kicked up to about 1.6 V while its
drain, CKP or CKN, is low, around 18 to 21 ns after EN, and the steady
oscillation later gives under 1.0 V across that device. The peak follows
the start-up waveform, and with it the noise sequence. The earlier long
form, with a new noise value every 10 ps, read 1.567 V at fast with every
unit off, against 1.514 V in the short form. Four more seeds were run at
the two points that the buffer sets, with

.. code-block:: sh

   python3 -m rosctank.oscbench --corner fast --code all_off --seed N
   python3 -m rosctank.oscbench --corner fast_mos_slow_passives --code all_on --seed N

.. list-table:: Largest device voltage (V) against the start-up noise seed
   :header-rows: 1

   * - Seed
     - fast, all-off
     - fast MOS, slow passives, all-on
   * - 1
     - 1.514
     - 1.636
   * - 2
     - 1.570
     - 1.634
   * - 3
     - 1.556
     - 1.645
   * - 4
     - 1.546
     - 1.566
   * - 5
     - 1.561
     - 1.617

Every run is under the limit, but the plan's design margin of 80 mV is
missed at fast with seed 2 and at the crossing with every seed but 4. This
is listed as ``miss:buffer_startup_stress``.
``python3 -m rosctank.oscbench margins`` checks the margins of swing at
slow and of stress at every point over run folders, and its record of these
runs is ``tests/cases/osc_margins.yaml``, which the tests hold to the listed
miss.

Half rail
~~~~~~~~~

The banks' off-state bias rail starts at half the supply with EN low, but
does not stay there. When EN rises and the joint comes up to about 0.95 V,
the off units' plates follow the tank's common mode through their cap_cmim,
and their blocking resistors and the bit inverters' PMOS carry that charge
onto the rail, which only its two long PMOS diodes pull back. Read from the
saved nodes of the runs above, the rail sat at 1.00 to 1.13 V over the
window with every unit off at the corners and at three crossings, 0.86 V at
slow and cold, and 0.59 to 0.71 V with every unit on, against 0.54 to
0.66 V at EN low. The tune bench saw it still at
1.07 V 80 ns after EN at typ (doc/tune_bench.rst). The osc figures are
therefore those of the first 50 ns after EN, with the off units biased
higher than the design intends, and no bench yet measures the rail's
recovery over microseconds or after a change of band. The bench now prints
the rail as ``half_start_v`` and ``half_v``.

Mid code
~~~~~~~~

The long form's mid code ran at the three corners with ``make osc-mid``,
which sets each figure against the span of the end codes from
``make osc``. t90, stress, f0 and the VDDB current lie between the end
codes at every corner, and the swing at typ and slow. The VDD current does
not, by a little. At the
mid code it is 1.930, 1.901 and 1.909 mA at typ, slow and fast, against
1.923 to 1.929, 1.890 to 1.901 and 1.906 mA at the end codes, up to 3 uA
above both. At fast the swing of 1.945 Vpp lies 23 mV under both end codes'
1.968 and 2.001 Vpp. Both stay far from their rows, but the end codes are
not an exact bound on them, so the worst over the two end codes can read
the current up to 0.2 % low.

Faults
~~~~~~

Three faults of ``signoff/dco.toml`` patch the core's design file and
rebuild the schematic, and signoff runs the row named by each on the
patched copy at the three corners.

.. list-table:: Faults of the osc bench's rows, on the schematic
   :header-rows: 1

   * - Fault
     - Change
     - Row
     - Figures (typ, slow, fast)
     - Caught
   * - pair_halved_swing
     - cross pair 32 um in 8 fingers
     - swing
     - 1.526, 0.941, 2.001 Vpp
     - no
   * - pair_halved_startup
     - cross pair 32 um in 8 fingers
     - startup
     - 28.0, 42.5, 21.7 ns
     - no
   * - tail_widened
     - tail of 42 copies of the diode
     - core_current
     - 2.300, 2.251, 2.249 mA
     - yes

With half the pair the core still starts at every corner. At slow with
every unit on the short run had not settled and the bench ran it again to
112 ns. The halved pair runs at a higher current density, so its gm falls
by less than half. The two pair faults are listed as
``dco:faults:pair_halved_swing`` and ``dco:faults:pair_halved_startup``
with these figures, and the design is not weakened to catch them. The
widened tail draws 2.25 to 2.30 mA from VDD and fails core_current at every
corner.

``signoff run signoff/dco.toml --only faults`` took 1,635 s on two cores
shared with other work. It runs each of the three faults' rows at the three
corners and the unpatched rows once more for the comparison, four osc runs
in all, two of them with a rerun at slow.

Against the hand equations
~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan holds the hand equations to ngspice within 3 % on f0, 10 % on the
balance point's current and on the start-up margin, and 15 % on the swing.
``python3 -m rosctank.oscbench table typ slow fast --hand`` makes the
comparison at both end codes and exits with 1 when a figure misses its
tolerance.
The comparison below used the osc figures of the earlier long form (82 ns,
a 40 ns window, reltol of 1e-4 and a noise step of 10 ps). Run again on the
short form's runs at the three corners (``make osc``), the same command
keeps every figure within its tolerance, with f0 within 1.0 %, the start-up
margin within 7.3 % and the swing within 14.2 %, the last at typ with every
unit on.

The bench runs the schematic, so the comparison puts the hand equations on
the schematic's basis. The unit figures are those of the schematic units,
and the wiring is zero. The design basis of ``design/unit_figures.yaml``
(extracted units) and 30 fF of wiring stays in force for the margins of
doc/core.rst.

.. code-block:: sh

   signoff sim signoff/dco.toml msb_unit lsb_unit fine_unit --schematic -j 2 --out build/signoff/units_schematic
   python3 -m rosctank.core units build/signoff/units_schematic/spec --out build/unit_figures_schematic.yaml
   python3 -m rosctank.loadbench --corner typ -j 2
   python3 -m rosctank.loadbench --corner slow -j 2
   python3 -m rosctank.loadbench --corner fast -j 2
   python3 -m rosctank.oscbench table typ slow fast --hand

The same hand figures are printed by ``python3 -m rosctank.core hand typ
slow fast --units build/unit_figures_schematic.yaml --wiring-ff 0``. The
comparison reads f0 and the swing from the osc runs, and the balance point
and the start-up margin from the load bench.

Load bench
^^^^^^^^^^

``python3 -m rosctank.loadbench --corner NAME`` works in
``build/load/NAME`` from the osc run of ``build/osc/NAME``, with decks from
``templates/bench_balance.j2`` and ``templates/bench_load.j2``. It does two
things at each end code.

With EN high, a ``.op`` of the schematic gives the balance point: the VDD
current without IBIAS and VDDB, the tail's current, VDS and Vdsat, and gm
and gds of both pair devices (``@n.xdut.xpair_p.nsg13_lv_nmos[gm]`` and so
on). An ``.ac`` sweep from 3 to 9 GHz with one ampere between OUTN and OUTP
then gives the tank's differential impedance. Where its admittance turns
from inductive to capacitive, nearest the osc run's f0, its conductance G
holds the pair's -gm/2. The measured start-up margin is
(gm/2) / (G + gm/2), the counterpart of gm Rp / 2.

With EN low, OUTP and OUTN are driven in antiphase at the osc run's f0,
half its peak-to-peak swing as the differential peak, and its joint voltage
as the common mode. The fundamental of the differential current gives the
capacitance and conductance by the driven method, over 4 periods after 10,
at 400 points a period. The core is run whole and in parts, each a copy of
``dco_core`` with only that part's instances, so that the spirals' current
never swamps the rest.

.. list-table:: Parts of the load bench
   :header-rows: 1

   * - Part
     - Instances
   * - pair
     - the cross pair, the tail, the diode and the tail filter
   * - msb, lsb
     - the bank's units, its inverters and the half rail
   * - fine
     - the fine units and their inverters
   * - buffers
     - both clock buffers, with the divider's inverters on CKP and CKN
   * - spirals
     - the tank cell
   * - regulator
     - the tank cell and the regulator, less the spirals alone

The spirals' series branch, 1/(2 (R + j w L)) of the model at the corner's
temperature, is taken out of every run that holds the spirals, which leaves
their port oxide. The parts summed equal the whole within 0.002 fF and
0.06 uS at every corner and code. The spirals' current starts with a DC
offset that decays with L/R, about 0.7 ns, so 14 periods leave 10 to
75 uS of false conductance in the spirals' and the whole core's rows. Their
capacitance is 7.0 fF against the model's 6.93 fF.

A run of the three corners took 149 to 186 s of wall time on two cores
(281 to 331 s of CPU).

The missing capacitance
^^^^^^^^^^^^^^^^^^^^^^^

.. list-table:: Differential capacitance by part in fF, driven at the oscillation, against the hand equations on the schematic's basis
   :header-rows: 1

   * - Corner
     - Code
     - Pair
     - Pair by hand, first cut
     - Pair by hand
     - Banks
     - Banks by hand
     - Buffers
     - Buffers by hand
     - Ports
     - Ports by hand
     - Total
     - Total by hand, first cut
     - Total by hand
   * - typ
     - all-on
     - 75.4
     - 118.9
     - 87.7
     - 512.0
     - 512.0
     - 6.8
     - 7.8
     - 7.0
     - 6.9
     - 601.3
     - 645.8
     - 614.6
   * - typ
     - all-off
     - 85.8
     - 118.9
     - 87.7
     - 173.7
     - 175.2
     - 6.2
     - 7.8
     - 7.0
     - 6.9
     - 272.7
     - 308.9
     - 277.7
   * - slow
     - all-on
     - 70.2
     - 116.0
     - 83.8
     - 557.8
     - 557.6
     - 6.3
     - 7.8
     - 7.0
     - 6.9
     - 641.3
     - 688.4
     - 656.2
   * - slow
     - all-off
     - 79.8
     - 116.0
     - 83.8
     - 177.8
     - 178.9
     - 5.8
     - 7.8
     - 7.0
     - 6.9
     - 270.2
     - 309.7
     - 277.5
   * - fast
     - all-on
     - 90.7
     - 122.6
     - 92.5
     - 465.3
     - 465.3
     - 7.1
     - 7.8
     - 7.0
     - 6.9
     - 570.1
     - 602.6
     - 572.5
   * - fast
     - all-off
     - 92.9
     - 122.6
     - 92.5
     - 169.4
     - 171.5
     - 6.7
     - 7.8
     - 7.0
     - 6.9
     - 276.1
     - 308.9
     - 278.7

The banks, the port oxide and the regulator (0.000 fF at the joint, a
virtual ground) agree with their hand terms. The buffers hold 0.7 to 2.0 fF
less than the design file's greatest input, which it takes over all points
on purpose. The pair's term of the first cut was wrong, by 30 to 46 fF,
which was the missing 40 fF. Two faults made it. The gm/ID tables were
swept on a single 5 um finger, whose fixed overlap fringe and unshared
drain put 35 fF more on the 64 um, 16-finger pair than it holds, and the
equation took the drain's transcapacitance Cdg equal to Cgd, which put 4 fF
too little. The corrected term (doc/core.rst, Tank) gives the
small-signal capacitance of the pair within 1 %: the ``.ac`` resonance less
the other parts leaves 87.9, 83.4 and 93.1 fF at typ, slow and fast with
every unit on, against 87.7, 83.8 and 92.5 fF by hand. In the swing the pair
holds up to 16 % less than at small signal, most at slow with every unit
on. A quasi-static sweep of the tables over the cycle keeps it within 3 % of
the small-signal value, so the drop is not held in the hand equations.
The f0 that remains between bench and hand, 0 to 0.7 % at the all-on code
and 1.1 to 2.3 % at the all-off code, comes from that drop, from the
buffers' 1 to 2 fF, and from the osc runs themselves, which oscillate 0.2
to 0.5 % under the resonance of the driven capacitance with the spirals'
inductance at the all-on code and 0.6 to 1.0 % over it at the all-off
code.

The balance point
^^^^^^^^^^^^^^^^^

.. list-table:: Balance point by .op of the schematic with EN high, against the hand equations
   :header-rows: 1

   * - Corner
     - VDD current (mA)
     - By hand
     - Tail (mA)
     - By hand
     - Tail node (V)
     - By hand
     - Pair gm (mS)
     - By hand
   * - typ
     - 1.755
     - 1.783
     - 1.641
     - 1.669
     - 0.370
     - 0.405
     - 9.58
     - 9.97
   * - slow
     - 1.760
     - 1.788
     - 1.648
     - 1.676
     - 0.416
     - 0.454
     - 8.56
     - 8.90
   * - fast
     - 1.722
     - 1.748
     - 1.605
     - 1.633
     - 0.295
     - 0.323
     - 10.19
     - 10.53

The hand equations put the current 1.5 to 1.7 % and gm 3.4 to 4.1 % high.
The tables hold the pair with its bulk on its source, while the schematic's
pair has its source 0.3 to 0.4 V above its bulk, which raises its threshold
by about 36 mV (``.op`` at typ). The pair then needs more VGS, and the tail
node sits 28 to 38 mV lower than by hand.

The swing
^^^^^^^^^

The first cut's swing, (2 / pi) I Rp with the balance point's current and
the small-signal Rp, lay 41 to 61 % under the bench. Four things were
checked.

- Rp at the real f0. The spirals' parallel resistance, (w L)^2 / R, grows
  with f0, so the first cut's low f0 put Rp low. With the pair's
  capacitance corrected, the hand f0 lies within 2.3 % of the bench. The
  on units' loss grows with the square of f0, which the driven method
  confirmed within 2 % on the MSB bank, and the hand equations now scale it.
- The pair's gds. Once the pair switches, the tail sets its current, and
  the gds that the first cut put into Rp (0.28 to 0.30 mS, 11 to 20 % of
  the tank's loss) does not load the tank. The driven pair's conductance at the
  oscillation's peak, -1.08 to -2.12 mS, is its whole large-signal current,
  gds included.
- The tail's current in the swing. The driven pair drew 1.676 to 1.716 mA
  on average, 2.2 to 4.6 % above its ``.op`` current, because its source
  follows the high gate and the tail's VDS grows. The hand equations'
  large-signal response gives 1.68 to 1.73 mA there, within 1.7 %. The osc
  bench's window holds more. Its VDD current less the regulator's own puts
  the tail at 1.77 to 1.81 mA, 5.0 to 6.6 % above the driven pair. The tail
  gate sits 8.8 to 10.1 mV above the ``.op`` throughout the window, charged
  through the tail's gate-drain capacitance when the tail's drain rises from
  VSS at EN, and the 210 kOhm and 3.8 pF filter holds that charge for about
  0.8 us, ten times the run. The window's current and swing are therefore
  about 5 % above the steady state.
- Full switching and the differential factor. The swing is the
  peak-to-peak of OUTP - OUTN and the hand peak is differential, and the
  fundamental of the bench's differential voltage equals half its
  peak-to-peak within 2 %. At slow with every unit on the pair does not
  switch fully, and the large-signal response puts the peak 5 % under
  (2 / pi) I Rp.

The hand amplitude is now the large-signal response of doc/core.rst
(Oscillator), solved against Rp without the pair's gds.

Comparison
^^^^^^^^^^

.. list-table:: Simulation against the hand equations on the schematic's basis, in per cent of the hand value
   :header-rows: 1

   * - Corner
     - Code
     - f0 (3 %)
     - idd (10 %)
     - Start-up margin (10 %)
     - Swing (15 %)
   * - typ
     - all-on
     - +0.7
     - -1.6
     - -4.4
     - +13.4
   * - typ
     - all-off
     - +1.7
     - -1.6
     - -6.9
     - +7.5
   * - slow
     - all-on
     - +0.6
     - -1.6
     - -3.9
     - +10.8
   * - slow
     - all-off
     - +2.3
     - -1.6
     - -5.6
     - +9.8
   * - fast
     - all-on
     - +0.0
     - -1.5
     - -4.2
     - +10.1
   * - fast
     - all-off
     - +1.1
     - -1.5
     - -7.3
     - +5.5

Every figure holds its tolerance. f0 and the swing are the osc runs', idd
and the start-up margin the load bench's. The simulated and hand f0 are
4.798 and 4.764, 7.210 and 7.087, 4.639 and 4.610, 7.255 and 7.089, 4.936
and 4.936, and 7.151 and 7.073 GHz in the order of the table. The swing's
remaining excess is about 5 % from the tail filter's charge in the osc
window, and the rest from the buffers' loss, which the hand equations take
at its greatest over the points (120 uS against 73 to 97 uS driven), and
from the hand response, whose conductance at the bench's peak lies 1 to
5 % under the driven pair's. The measured start-up margin lies 3.9 to 7.3 %
under the hand one. The pair's gm, 3.4 to 4.1 % lower on the schematic,
makes most of it, and the ``.ac`` puts Rp of the all-off code up to 4 %
under the hand figure. The osc runs are those of
the Results above, made with the schematic of this commit, and were not
repeated.

Cost
----

.. list-table:: Timepoints and CPU time of each transient of the short form under signoff sim
   :header-rows: 1

   * - Corner
     - Code
     - Timepoints
     - CPU (s)
     - ms a point
   * - typ
     - all-on
     - 6766
     - 199
     - 29.4
   * - typ
     - all-off
     - 7465
     - 221
     - 29.7
   * - slow
     - all-on
     - 6766
     - 184
     - 27.1
   * - slow
     - all-off
     - 6844
     - 194
     - 28.3
   * - fast
     - all-on
     - 6827
     - 113
     - 16.5
   * - fast
     - all-off
     - 7657
     - 125
     - 16.3

These runs shared two cores four ways, two corners at once under
``-j 2`` of signoff and both codes at once in each, and their CPU seconds
read 15 to 30 ms a point. The same transients run alone took 11 to 16 ms a
point, 83 s at slow with every unit on and 111 s at fast with every unit
off. ``signoff sim`` took 5 minutes 34 seconds of wall time for the three
corners, against the plan's 10 minutes for the osc and tune benches
together. In the timed CI run of the README the spec check, with the osc and
tune benches at the three corners, took 492 s. A code that reruns to 112 ns,
as at slow and cold, takes 3.2 times
the timepoints of the short run alone, the two runs together.

The earlier long form took 36,762 to 46,493 timepoints and 400 to 556 s of
CPU a transient, 2,932 s for the three corners. The saved node voltages of
a short run come to about 29 MB of text for each transient, and reading
them and taking the stress of the 656 devices takes a few seconds.

What was not run
----------------

The bench ran on the schematic only, since ``dco_core`` has no layout or
extraction yet. The start-up noise is the probe's level, not one sized by
the pn bench. The stress spread over seeds was run at two points only.

The load bench and the comparison with the hand equations ran at typ, slow
and fast on the schematic only, not at the crossings. No transient long
enough for the tail filter to shed the charge of EN's rise (several
microseconds) was run, so the steady-state swing and current are inferred
from the driven pair and not measured in an oscillating run.
