Osc bench
=========

The osc bench starts the whole ``dco_core`` from its EN-low state and
measures current, swing, start-up, device stress and the clock outputs at
the two end codes. It is a Python command bench,
``python3 -m rosctank.oscbench``, that writes its decks from
``templates/bench_osc.j2``, runs each with ngspice on one thread and reads
the waveforms back with ``wrdata``. Under signoff it takes the corner header,
the netlist and the seed from ``SIGNOFF_HEADER``, ``SIGNOFF_NETLIST`` and
``SIGNOFF_SEED``, and works in ``SIGNOFF_DIR``. With ``--corner NAME`` it
runs at a corner or crossing of ``spec.yaml`` in ``build/osc/NAME``, on the
schematics of ``build/schematic`` and the inductor model
``models/inductor2.spice``, with the seed ``seeds.signoff`` of
``spec.yaml``.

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
       every 10 ps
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
all-off code (design review, second round, case D3).

A run is 82 ns long, with a 10 ps maximum step and a 5 ps print step. EN
rises at 2 ns, the start-up allowance is 40 ns after EN, and the window is
the last 40 ns. The allowance comes from a probe of the schematic at slow
with every unit on, where the regulator's soft start held the joint low
for about 25 ns and the envelope reached 90 % at 34 ns after EN. The bench
reports an error when the envelope still moves by more than 5 % between the
first and the last quarter of the window, so a slower start is seen and not
averaged into the swing.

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

The per-code figures add ``f0_ghz`` (from the rising zero crossings of the
differential voltage in the window), ``filter_mv``, ``envelope_drift``,
``timepoints`` and ``cpu_s``. ``figures.json`` in the run folder also names
the device that sets the stress. The reducer that takes the worst over
codes also takes the worst over corners in
``python3 -m rosctank.oscbench table``. Its test is the target of the
planted fault ``tests/faults/reducer_max_swing.patch``.

A run whose mean half-cycle peak in the window stays under 10 mV counts as
not oscillating. The start-up noise alone gave half-cycle peaks of about
0.2 mV in the slow probe. Its t90 is then
infinite and its toggle 0.

The bench exits with 1 when a figure misses its limit, the envelope has not
settled, a clock misses a cycle or the filter is not charged. A failed
ngspice run exits with 3, and a missing or garbled file, vector or setting
with 2.

Results
-------

The bench was run on the schematic at the three corners with

.. code-block:: sh

   python3 -m rosctank.oscbench --corner typ -j 2
   python3 -m rosctank.oscbench --corner slow -j 2
   python3 -m rosctank.oscbench --corner fast -j 2
   python3 -m rosctank.oscbench table typ slow fast --hand

and the seed 1 of ``spec.yaml``, with the regulator at its present own
current of about 0.11 mA. Every run exits with 0, and every figure meets its
limit. A first set of runs with the regulator's earlier 0.23 mA of own
current gave 2.034 to 2.045 mA from VDD, above the limit at every corner,
which is why that current was halved.

.. list-table:: Figures per code on the schematic
   :header-rows: 1

   * - Corner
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
     - 1.928
     - 1.435
     - 1.549
     - 26.4
     - 1.334
     - 1
     - 0.951
     - 0.492
     - 4.798
   * - typ
     - all-off
     - 1.920
     - 1.889
     - 1.960
     - 23.3
     - 1.500
     - 1
     - 0.951
     - 0.493
     - 7.210
   * - slow
     - all-on
     - 1.882
     - 1.110
     - 1.017
     - 35.7
     - 1.245
     - 1
     - 0.991
     - 0.125
     - 4.639
   * - slow
     - all-off
     - 1.899
     - 1.410
     - 1.839
     - 29.9
     - 1.463
     - 1
     - 0.991
     - 0.123
     - 7.255
   * - fast
     - all-on
     - 1.904
     - 1.777
     - 1.952
     - 20.5
     - 1.471
     - 1
     - 0.850
     - 0.690
     - 4.936
   * - fast
     - all-off
     - 1.903
     - 2.314
     - 1.998
     - 18.5
     - 1.567
     - 1
     - 0.850
     - 0.690
     - 7.151

.. list-table:: Worst over both codes, against the specification's limits
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
     - Worst
     - Limit
   * - idd_ma
     - 1.928
     - 1.899
     - 1.904
     - 1.928
     - at most 2.0
   * - swing_vpp
     - 1.549
     - 1.017
     - 1.952
     - 1.017
     - at least 0.6
   * - t90_ns
     - 26.4
     - 35.7
     - 20.5
     - 35.7
     - at most 100
   * - vstress_v
     - 1.500
     - 1.463
     - 1.567
     - 1.567
     - at most 1.65
   * - toggle
     - 1
     - 1
     - 1
     - 1
     - 1

The largest device voltage is set at fast by an NMOS of the CKP buffer
(``xdut.xbuffer_p.xmn3`` at the all-off code), 83 mV below the limit and
just outside the plan's 80 mV design margin, at typ by an MSB switch
(``xdut.xmsb4_0.xsw``) at the all-off code, and at slow by the cross pair.
At slow the regulator is in dropout, with the pass gate at 0.12 V and the
joint at 0.991 V. With EN low the tail filter sat within 0.1 mV of the diode
at every corner. The envelope moved by less than 2 % over the window in
every run.

The probe deck that the bench grew from gave 1.54 Vpp and 2.05 mA at typ
with every unit on and the earlier regulator, and the bench's first run
there gave 1.545 Vpp and 2.045 mA. A repeat of that run with the same seed
(``python3 -m rosctank.oscbench --corner typ --code all_on --dir
build/osc/typ_repeat``) wrote data files equal byte for byte to the first
run's, so every figure but the CPU time repeated.

Against the hand equations
~~~~~~~~~~~~~~~~~~~~~~~~~~

``python3 -m rosctank.oscbench table typ slow fast --hand`` sets the bench's
figures beside those of ``python3 -m rosctank.core hand typ slow fast``.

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

.. list-table:: Timepoints and CPU time of each transient (82 ns)
   :header-rows: 1

   * - Corner
     - Code
     - Timepoints
     - CPU (s)
     - ms a point
   * - typ
     - all-on
     - 39103
     - 447
     - 11.4
   * - typ
     - all-off
     - 45333
     - 539
     - 11.9
   * - slow
     - all-on
     - 36762
     - 400
     - 10.9
   * - slow
     - all-off
     - 43073
     - 478
     - 11.1
   * - fast
     - all-on
     - 42611
     - 513
     - 12.0
   * - fast
     - all-off
     - 46493
     - 556
     - 12.0

The three corners take 2,932 s of ngspice CPU, about 49 minutes on one
core and 24 minutes on two, against the plan's 10 minutes for the osc and
tune benches together. The saved node voltages come to 130 MB of text for
each transient, and reading them and taking the stress of the 656 devices
took about 4 s. The whole run, from the deck to ``figures.json``, added
about 17 s to the transients at slow.

What was not run
----------------

The bench ran on the schematic only. ``dco_core`` has no layout and no
extraction, so signoff cannot run it as a ``[[bench]]`` yet, and the
netlist that signoff would pass in ``SIGNOFF_NETLIST`` for the core was not
seen. The crossings of ``spec.yaml`` and the long form with the mid code
were not run. The start-up noise is the probe's level, not one sized by the
pn bench.
