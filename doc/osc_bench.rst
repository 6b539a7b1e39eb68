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
``t90_bound``, ``rerun``, ``run_ns``, ``timepoints`` and ``cpu_s``. The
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

Mid code
~~~~~~~~

The long form's mid code ran at the three corners with ``make osc-mid``,
which sets each figure against the span of the end codes from
``make osc``. Swing, t90, stress, f0 and the VDDB current lie between the
end codes at every corner. The VDD current does not, by a little. At the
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
     - TAIL_FIGURES
     - TAIL_CAUGHT

With half the pair the core still starts at every corner. At slow with
every unit on the short run had not settled and the bench ran it again to
112 ns. The halved pair runs at a higher current density, so its gm falls
by less than half. The two pair faults are listed as
``dco:faults:pair_halved_swing`` and ``dco:faults:pair_halved_startup``
with these figures, and the design is not weakened to catch them.

Against the hand equations
~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m rosctank.oscbench table typ slow fast --hand`` sets the bench's
figures beside those of ``python3 -m rosctank.core hand typ slow fast``. The
comparison below was made with the earlier long form (82 ns, a 40 ns
window, reltol of 1e-4 and a noise step of 10 ps), whose figures lie within
1 % of the short form's in swing and current and 0.6 % in f0.

.. list-table:: Simulation against the hand equations, in per cent of the hand value
   :header-rows: 1

   * - Corner
     - Code
     - f0
     - idd
     - swing
   * - typ
     - all-on
     - +12.5
     - +7.8
     - +58.7
   * - typ
     - all-off
     - +33.2
     - +7.4
     - +51.3
   * - slow
     - all-on
     - +11.7
     - +5.0
     - +41.6
   * - slow
     - all-off
     - +34.7
     - +5.9
     - +60.9
   * - fast
     - all-on
     - +12.4
     - +8.6
     - +58.7
   * - fast
     - all-off
     - +31.5
     - +8.5
     - +40.5

The current lies within the plan's 10 % everywhere. f0 misses the 3 %
tolerance and the swing misses the 15 % tolerance at every corner and code.

Most of the f0 difference is the netlist. The hand equations charge the
tank with the extracted unit figures of ``design/unit_figures.yaml`` and
30 fF of wiring, and the bench runs the schematic units, which hold 90 fF
less at the all-on code and 133 to 141 fF less at the all-off code
(schematic and extracted unit tables of the units report). Worked by hand
with the schematic units and without the wiring, f0 becomes 4.647, 4.501
and 4.811 GHz at the all-on code (typ, slow, fast), 3.3 %, 3.1 % and 2.6 %
below the bench, and about 6.72 GHz at the all-off code, 6.5 to 8.1 % below
it. About 40 fF of the tank is therefore still missing from the hand
equations or held only at small signal, and the all-off code is where it
shows. The swing of the bench is 1.4 to 1.6 times the hand figure of
(2 / pi) I Rp. The higher f0 raises the spirals' parallel resistance,
(w L)^2 / R, by 25 to 27 % at the all-on code, which accounts for about half
of it. The hand equations' swing is therefore not a safe stand-in for the
stress figure, and the stress rows rest on this bench.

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
together. A code that reruns to 112 ns, as at slow and cold, takes 3.2 times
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
