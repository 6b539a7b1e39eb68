Tune bench
==========

The tune bench measures the tuning range and the coverage of the three
banks of ``dco_core``, the figures of row 1 and row 5 of the specification.
It is a Python command bench, ``python3 -m rosctank.tunebench``, that writes
its decks from ``templates/bench_tune_osc.j2`` and
``templates/bench_tune_driven.j2``, runs each with ngspice on one thread and
reads the waveforms back with ``wrdata``. Under signoff it takes the corner
header and the netlist from ``SIGNOFF_HEADER`` and ``SIGNOFF_NETLIST`` and
works in ``SIGNOFF_DIR``. With ``--corner NAME`` it runs at a corner or
crossing of ``spec.yaml`` in ``build/tune/NAME``, on the schematics of
``build/schematic`` and the inductor model ``models/inductor2.spice``. The
bench has no random source, so it reads no seed.

Method
------

The bench follows the plan's driven method, calibrated on the end codes, in
three steps.

1. Two free-running transients give f0 at the all-on code (every MSB and LSB
   unit on, FINE 0), which is ``f_low_ghz``, and at the all-off code (every
   unit off, FINE 255), which is ``f_high_ghz``. Each run also gives the
   differential amplitude and the common mode of OUTP and OUTN.
2. One driven run holds EN low, drives OUTP and OUTN in antiphase with one
   sine for every code, and takes the differential capacitance C(code) of
   each code from the fundamental of the drive current, as
   ``rosctank.driven.differential_admittance`` does.
3. The two end codes calibrate the tank. With C(on) and C(off) from step 2,
   ``1/(2 pi f_low)^2 = L (C0 + C(on))`` and
   ``1/(2 pi f_high)^2 = L (C0 + C(off))`` give L and C0, and every code's
   frequency is ``f = 1/(2 pi sqrt(L (C0 + C(code))))``.

C(code) holds the banks and a constant for the rest of the core, the current
of the spirals included, because the drive is the same for every code. C0
takes up that constant, so each frequency rests on differences of C(code)
only. A driven run whose drive matches the oscillator leaves C0 near
``1/((2 pi f_drive)^2 L)``, and at typ the two differ by 0.1 %.

Free-running runs
~~~~~~~~~~~~~~~~~

.. list-table:: Sources and loads of the free-running deck
   :header-rows: 1

   * - Element
     - Setting
   * - VDD, VDDB
     - the corner's supply
   * - IBIAS
     - an ideal 50 uA source into the IBIAS port, fed from a supply of its
       own, as in the osc bench
   * - EN
     - high from the operating point
   * - MSB[4:0], LSB[4:0], FINE[7:0]
     - the code, each bit a DC source at VSS or at the supply
   * - kick
     - a current pulse from OUTP to OUTN at 20 ps, 40 ps wide with 10 ps
       edges, 10 mA at the all-on code, 6 mA at the all-off code and 7 mA
       at the mid code
   * - CKP, CKN loads
     - the divider's first inverter on each clock (sg13_lv, Wn = 2 um,
       Wp = 4 um, L = 0.13 um), on a supply of its own

The run does not start from EN low as the osc bench does, whose regulator
soft start alone takes about 25 ns. It starts from the operating point with
EN high, which holds the joint, the tail filter and the half rail at their
steady state, and a kick of about the settled amplitude times the tank's
capacitance puts the envelope near its final value. The run is 5.02 ns long.
The last 2 ns are the window, 3 ns after the kick. f0 comes from the
interpolated rising zero crossings of OUTP minus OUTN in the window, the
amplitude from the fundamental of OUTP minus OUTN over the window's whole
periods, and the common mode from the mean of OUTP and OUTN.

The maximum step is 2 ps, with reltol 1e-4. The trapezoidal rule reads an
oscillator's frequency low by about (2 pi f h)^2 / 12 at a step h, and
probes of the all-on and all-off codes at typ gave these frequencies.

.. list-table:: f0 at typ against the maximum step (probe decks, 8 ns runs)
   :header-rows: 1

   * - Maximum step
     - All-on f0 (GHz)
     - All-off f0 (GHz)
   * - 10 ps
     - 4.7925
     - 7.1374
   * - 5 ps
     - 4.7969
     - not run
   * - 2 ps
     - 4.8047
     - 7.1511
   * - 1 ps
     - 4.8058
     - 7.1549

At 2 ps f0 reads 1.5 MHz low at the all-on code and 5 MHz low at the
all-off code, below one LSB step at f_low. At 10 ps it read 14 and 19 MHz
low. The 2 ps step takes every point at the maximum, so a 5 ns run costs
about as many timepoints as a 10 ns run at 10 ps, where the clock buffers'
edges cut the step.

The kick charge was sized on the probes. With 0.3 pC at the all-on code and
a 1.5 ns settling time, f0 still moved by 4.4e-4 over the window at typ, and
with 0.4 pC and 2.5 ns it moved by 1.6e-4 at fast, where the envelope grows
towards 0.94 V more slowly than it falls towards 0.49 V at slow. A run
counts as not settled when its envelope moves by more than 5 % between the
first and the last quarter of the window (the osc bench's limit), or its
frequency by more than 1e-4 between the first and the last half of its
periods. 1e-4 is 0.5 MHz at 5 GHz, a third of an LSB step at f_low. A run
whose mean half-cycle peak stays under 10 mV does not oscillate.

Driven run
~~~~~~~~~~

The driven deck holds EN low and drives OUTP and OUTN through 0 V sources
that measure the current.

.. list-table:: The drive
   :header-rows: 1

   * - Quantity
     - Setting
   * - frequency
     - the geometric mean of f_low and f_high from step 1
   * - amplitude on each side
     - half the mean of the two end codes' differential amplitudes
   * - common mode
     - the mean of the two end codes' common modes
   * - start
     - the first half cycle at half amplitude, so that the spirals' current
       and the floating plates of the off units start at their mean
   * - length
     - three periods, one to settle and the last two for the Fourier
       window, with a maximum step of one fortieth of a period
   * - bits
     - voltage-controlled sources from VDD with a gain of 1 or 0

The bench measures 22 codes.

.. list-table:: Codes of the driven run
   :header-rows: 1

   * - Codes
     - Use
   * - (31, 31, 0), (0, 0, 255)
     - the end codes, for the calibration
   * - MSB m and m + 1, m = 0, 1, 3, 7, 15, at LSB 0, FINE 0
     - the MSB steps at the carries
   * - LSB l and l + 1, l = 0, 1, 3, 7, 15, and LSB 31, at MSB 0, FINE 0
     - the LSB steps at the carries, and the LSB bank's span
   * - FINE 3, 251 and 255 at MSB 0, LSB 0
     - the fine span and the mean fine step

Each code is its own transient from the operating point of that code, one
after another in one ngspice process, and ``alter`` sets the bits between
them. The bits cannot be stepped within one transient. A probe that stepped
the MSB code from 15 to 16 and then to 0 in one run found the bias net of
bit 3 at -0.19 V, 1.7 ns after its units turned off, the half rail falling
from 0.600 V to 0.494 V within 3.6 ns, and the capacitance swinging from
-47 fF to +28 fF in the 1.8 ns after the step, where the code settles near
25 fF. The bank drivers are minimum inverters on the half rail, and the
rail's own diodes carry about a microamp, so the off units' plates and the
rail recover over hundreds of nanoseconds. The osc bench's run below shows
the rail coming back by about 1 mV a nanosecond.

Each step of capacitance (a pair of codes in the table above, and the two
end codes) must change by less than 2 % of itself between the last two
periods of the drive. ``driven_settle`` is the largest such change.

Calibration check
~~~~~~~~~~~~~~~~~

L and C0 must be positive, and L must lie within 10 % of the tank's
inductance, two spirals of 0.908 nH by the modified Wheeler expression of
``rosctank.inductor`` (1.816 nH). L is the ratio of the change of 1/(2 pi f)^2
to the change of C between the end codes, so a driven span that departs
from the oscillating one moves L by the same share.

Figures
-------

.. list-table:: Figures of the tune bench
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - f_low_ghz
     - f0 at the all-on code, from the free-running run
     - at most 4.7 (row tune_low)
   * - f_high_ghz
     - f0 at the all-off code, from the free-running run
     - at least 5.1 (row tune_high)
   * - lsb_cover
     - the smallest, over the MSB carries m -> m + 1 (m = 0, 1, 3, 7, 15),
       of the LSB bank's span at MSB m over the MSB step, both in hertz.
       The span is C(0, 31, 0) - C(0, 0, 0), added to C(m, 0, 0).
     - at least 1 (row tune_lsb_cover)
   * - fine_cover
     - the fine span from FINE 3 to 251 at MSB 0 and LSB 0 over the
       largest LSB step at the carries l -> l + 1 (l = 0, 1, 3, 7, 15) at
       MSB 0, both in hertz
     - at least 1 (row tune_fine_cover)
   * - fine_lsb_khz
     - (f at FINE 0 - f at FINE 255) / 255 at MSB 0 and LSB 0
     - at most 500 (row fine_lsb), stretch 100, which the bench does not
       judge

The bench reads the limits from ``spec.yaml`` with
``rosctank.spec.load_spec``. It also prints the calibration
(``inductance_nh``, ``inductance_ratio`` against 1.816 nH, ``fixed_ff`` for
C0), the drive, the figures of each free-running run, C and f of every
driven code (``c_m16_l0_f0_ff``, ``f_m16_l0_f0_ghz``), every step in MHz,
the LSB span and cover at each MSB carry, and the timepoints and CPU time
of each run and in total. ``figures.json`` in the run folder holds the same.
``python3 -m rosctank.tunebench table NAME...`` prints the figures, L,
timepoints and CPU of several runs side by side.

A high bit adds capacitance, so every step of frequency against code must be
negative. A step that is not negative is an error, and the bench then gives
no cover and no fine figure. The bench exits with 1 when a step is not
negative, a run has not settled or does not oscillate, or the calibration
fails its check. A figure that misses its limit exits with 1 outside
signoff, and under signoff it is printed as a note with an exit of 0, since
signoff judges the figures and a non-zero exit would void the run. A failed
ngspice run exits with 3, and a missing or garbled file, vector, log line
or setting with 2.

Mid code
~~~~~~~~

With ``--mid`` the bench also runs the mid code (MSB 16, LSB 0, FINE 0) as a
free-running run and compares its f0 with the calibrated f of that code. The
difference must lie within 0.5 of the MSB step from 15 to 16 there. This is
the plan's check within 0.5 LSB of the bank under test, and it is run
outside CI.

Results
-------

The bench was run on the schematic at the three corners and the four
crossings with

.. code-block:: sh

   python3 -m rosctank.tunebench --corner typ
   python3 -m rosctank.tunebench --corner slow
   python3 -m rosctank.tunebench --corner fast
   python3 -m rosctank.tunebench --corner slow_cold
   python3 -m rosctank.tunebench --corner fast_hot_low
   python3 -m rosctank.tunebench --corner slow_mos_fast_passives
   python3 -m rosctank.tunebench --corner fast_mos_slow_passives
   python3 -m rosctank.tunebench --corner typ --mid --dir build/tune/typ_mid
   python3 -m rosctank.tunebench table typ slow fast slow_cold fast_hot_low \
       slow_mos_fast_passives fast_mos_slow_passives

each under ``taskset`` on one core. Every run exits with 1.

.. list-table:: Figures on the schematic
   :header-rows: 1

   * - Corner or crossing
     - f_low_ghz
     - f_high_ghz
     - lsb_cover
     - fine_cover
     - fine_lsb_khz
   * - typ
     - 4.805
     - 7.151
     - 1.296
     - 28.88
     - 743.5
   * - slow
     - 4.642
     - 7.177
     - 1.267
     - 24.48
     - 700.3
   * - fast
     - 4.945
     - 7.111
     - 1.262
     - 36.10
     - 803.0
   * - slow_cold
     - 4.652
     - 7.138
     - 1.299
     - 23.99
     - 680.4
   * - fast_hot_low
     - 4.978
     - 7.126
     - 1.225
     - 35.37
     - 753.8
   * - slow_mos_fast_passives
     - 5.027
     - 7.284
     - 1.199
     - 33.01
     - 724.0
   * - fast_mos_slow_passives
     - 4.598
     - 7.005
     - 1.348
     - 26.92
     - 770.8
   * - Limit
     - at most 4.7
     - at least 5.1
     - at least 1
     - at least 1
     - at most 500

Two rows miss on the schematic.

- ``tune.f_low_ghz`` lies above 4.7 GHz at typ, fast, fast_hot_low and
  slow_mos_fast_passives. The schematic units hold less capacitance than the
  extracted ones, about 90 fF less at the all-on code (osc bench, against the
  hand equations), which is why the range runs from 4.6 to 5.0 GHz up to
  7.0 to 7.3 GHz instead of the extracted design's window.
- ``tune.fine_lsb_khz`` lies above 500 kHz everywhere. At MSB 0 and LSB 0 the
  schematic runs at 7.2 to 7.5 GHz, and a fixed step of capacitance moves
  the frequency by about f^3, so the same fine unit near 5.1 GHz would step
  by about a third as much. The figure is that of the schematic and stands as
  measured.

The cover ratios and f_high meet their limits with room. In every run each
step was negative, both free-running runs settled, every step of the driven
run changed by less than 0.12 % of itself over its last two periods, and L
lay within 3 % of 1.816 nH.

.. list-table:: Calibration and drive
   :header-rows: 1

   * - Corner or crossing
     - L (nH)
     - L / 1.816 nH
     - C0 (fF)
     - Drive (GHz)
     - Drive amplitude (V a side)
     - Common mode (V)
   * - typ
     - 1.7805
     - 0.980
     - 414.4
     - 5.862
     - 0.428
     - 0.948
   * - slow
     - 1.8044
     - 0.993
     - 425.8
     - 5.772
     - 0.349
     - 1.000
   * - fast
     - 1.8101
     - 0.997
     - 396.9
     - 5.930
     - 0.482
     - 0.848
   * - slow_cold
     - 1.7698
     - 0.974
     - 432.3
     - 5.762
     - 0.459
     - 0.976
   * - fast_hot_low
     - 1.7825
     - 0.981
     - 401.3
     - 5.956
     - 0.367
     - 0.938
   * - slow_mos_fast_passives
     - 1.7923
     - 0.987
     - 388.1
     - 6.051
     - 0.374
     - 0.990
   * - fast_mos_slow_passives
     - 1.7828
     - 0.982
     - 440.7
     - 5.676
     - 0.464
     - 0.893

.. list-table:: Free-running runs (differential amplitude of the fundamental)
   :header-rows: 1

   * - Corner or crossing
     - All-on amplitude (V)
     - All-off amplitude (V)
     - All-on frequency drift
     - All-off frequency drift
   * - typ
     - 0.748
     - 0.966
     - +4.1e-6
     - -4.4e-6
   * - slow
     - 0.491
     - 0.907
     - -2.2e-5
     - +3.0e-6
   * - fast
     - 0.944
     - 0.983
     - -5.2e-5
     - -2.0e-5
   * - slow_cold
     - 0.760
     - 1.076
     - +7.5e-7
     - -8.2e-7
   * - fast_hot_low
     - 0.622
     - 0.846
     - +1.9e-5
     - +8.4e-7
   * - slow_mos_fast_passives
     - 0.603
     - 0.892
     - -8.2e-7
     - +1.1e-6
   * - fast_mos_slow_passives
     - 0.837
     - 1.019
     - -5.1e-5
     - -3.3e-5

.. list-table:: Steps at typ
   :header-rows: 1

   * - Step
     - Capacitance (fF)
     - Frequency (MHz)
   * - MSB 0 -> 1
     - 10.90
     - -147.0
   * - MSB 15 -> 16
     - 10.90
     - -72.17
   * - LSB 0 -> 1 (MSB 0)
     - 0.460
     - -6.384
   * - LSB 15 -> 16 (MSB 0)
     - 0.460
     - -6.143
   * - LSB 0 -> 31, the span (MSB 0)
     - 14.26
     - -190.5
   * - FINE 3 -> 251 (MSB 0, LSB 0)
     - 13.79
     - -184.4
   * - mean FINE step, 0 -> 255
     - 0.0556
     - -0.743

The smallest LSB cover lies at the carry 0 -> 1 at every corner and
crossing but fast_hot_low, where the carries lie within 0.2 % of each other
and 3 -> 4 is the smallest. The LSB span at MSB m and the MSB step there
both shrink in hertz as the tank grows, so lsb_cover changes by under
0.5 % over the carries.

Mid code at typ
~~~~~~~~~~~~~~~

The run with ``--mid`` at typ gave f0 = 5.7158 GHz at MSB 16 by its own
free-running run, and the calibration gives 5.6962 GHz there. The MSB step
from 15 to 16 is -72.17 MHz, so the two lie 0.27 MSB steps apart, within the
0.5 of the plan. The other figures of that run equal those of the run
without ``--mid``.

Against other simulations and by hand
-------------------------------------

The steps of the driven run agree with the unit benches' schematic steps at
typ (units report, schematic netlists), which drive one unit at 4.9 GHz with
0.2 V a side.

.. list-table:: Unit steps at typ, schematic
   :header-rows: 1

   * - Unit
     - Tune bench (fF)
     - Unit bench (fF)
   * - msb_unit
     - 10.90
     - 10.88
   * - lsb_unit
     - 0.460
     - 0.450
   * - fine_unit
     - 0.0556 (mean of 255)
     - 0.0566

By hand at typ, C0 + C(16, 0, 0) = 414.409 + 24.050 = 438.458 fF. With
L = 1.78053 nH, L C = 7.8069e-22 s^2, its root is 2.79408e-11 s, and
1/(2 pi 2.79408e-11 s) = 5.6962 GHz, the bench's ``f_m16_l0_f0_ghz`` of
5.69615 GHz. The bench's test holds this hand figure. C0 lies 0.1 % from
``1/((2 pi f_drive)^2 L)`` = 414.05 fF with the drive at 5.86165 GHz.

The osc bench measures f0 at the same end codes but after a start from EN
low. A run of ``python3 -m rosctank.oscbench --corner typ --code all_off
--dir build/osc/typ`` gave 7.210 GHz, 59 MHz above this bench's 7.151 GHz,
and its documented all-on f0 is 4.798 GHz, 7 MHz below 4.805 GHz. In that
run the half rail rose from 0.600 V to 1.10 V when the joint came up after EN
(the off units' plates are coupled up by the joint's step and discharge
into the rail through the bank drivers) and had fallen only to 1.066 V 80 ns
after EN, and the tail filter moved from 0.564 V to 0.573 V. The off units
are biased higher in that window than at steady state, which raises the
all-off f0. This bench measures the steady state that a PLL meets long after
EN. The rail's recovery after EN, over microseconds, is a property of the
block that no bench judges yet.

Cost
----

.. list-table:: Timepoints and CPU time (operating point and transient, as ngspice reports them) of each run
   :header-rows: 1

   * - Corner or crossing
     - All-on
     - All-off
     - Driven (22 codes)
     - Total
     - Process CPU
   * - typ
     - 2530, 27.2 s
     - 2533, 32.3 s
     - 2904, 46.6 s
     - 7967, 106.1 s
     - 110.2 s
   * - slow
     - 2530, 24.8 s
     - 2530, 32.1 s
     - 2882, 39.1 s
     - 7942, 96.0 s
     - 100.1 s
   * - fast
     - 2530, 36.2 s
     - 2530, 38.9 s
     - 3630, 74.0 s
     - 8690, 149.1 s
     - 153.5 s
   * - slow_cold
     - 2530, 31.8 s
     - 2530, 36.1 s
     - 2970, 58.3 s
     - 8030, 126.2 s
     - 130.3 s
   * - fast_hot_low
     - 2530, 30.0 s
     - 2530, 35.1 s
     - 2882, 49.5 s
     - 7942, 114.6 s
     - 118.9 s
   * - slow_mos_fast_passives
     - 2530, 27.1 s
     - 2530, 35.2 s
     - 2882, 44.3 s
     - 7942, 106.7 s
     - 110.9 s
   * - fast_mos_slow_passives
     - 2530, 33.1 s
     - 2530, 35.2 s
     - 3586, 66.2 s
     - 8646, 134.5 s
     - 138.7 s

The process CPU adds the start of each ngspice process (loading the kit's
models) to the analyses. The mid code's run at typ took 2530 timepoints and
33.3 s. The runs shared the machine with other jobs, and the CPU time of one
timepoint ranged from 10.7 to 20.4 ms, so the same run may take 20 % more or
less on another day.

The plan allows about 100 s of ngspice CPU for the tune bench at each
corner. Typ and slow take 106 and 96 s, and fast takes 149 s, 49 % over, of
which the driven run holds 74 s. The free-running runs are set by the 2 ps
step and the settling at fast, and the driven run by 22 codes of three
periods each, each with its own operating point.

Under signoff
~~~~~~~~~~~~~

With a scratch copy of ``signoff/dco.toml`` that lists ``tap_regulator``,
``clock_buffer`` and ``dco_core`` as library cells without layout and names
the bench ``tune`` for ``dco_core``,
``signoff sim signoff/dco.toml tune --schematic --corner typ`` ran the bench
in ``build/signoff/dco.sim.tune/spec/tune/typ``. The bench found the
inductor model in signoff's header and did not include it again, and its
figures equal those of ``--corner typ`` to five significant digits or more.
It ran 7967 timepoints in 120.3 s of analysis and 125.5 s of process CPU.
The bench then still exited with 1 on the misses of f_low and fine_lsb, so
signoff took no value from the run and printed every tune row as not
measured. With the exit rule above, ``signoff run signoff/dco.toml --only
spec`` judged the tune rows on the schematic at the three corners with the
figures of ``--corner`` runs: tune_high, tune_lsb_cover and tune_fine_cover
met, tune_low missed at typ and fast, fine_lsb missed at all three.

What was not run
----------------

The bench ran on the schematic only, since ``dco_core`` has no layout or
extraction yet. The mid code was run at typ only. The full sweep of all
fine codes and the fine bench's mismatch runs are other benches. The
stretch row of fine_lsb is printed but not judged.
