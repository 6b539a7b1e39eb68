Fine bench
==========

The fine bench measures the steps of the fine bank, ``fine_bank``, under the
oscillator's own swing, the figures of row 6 of the specification. It is a
Python command bench, ``python3 -m rosctank.finebench``, that writes one deck
from ``templates/bench_fine.j2``, runs it with ngspice on one thread and
reads the waveforms back with ``wrdata``. Under signoff it takes the corner
header and the netlist from ``SIGNOFF_HEADER`` and ``SIGNOFF_NETLIST`` and
works in ``SIGNOFF_DIR``. signoff puts the kit's mismatch libraries and
``.option seed`` equal to ``SIGNOFF_SEED`` into the header, so every device
of the bank draws its own mismatch, and the bench records the seed. With
``--corner NAME`` it runs at a corner or crossing of ``spec.yaml`` in
``build/fine/NAME``, with a header of its own, on
``build/schematic/fine_unit.spice`` and ``build/schematic/fine_bank.spice``
or on the netlist that ``--netlist`` names. ``--process sf`` or
``--process fs`` replaces the corner's MOS library for the skewed process
corners, which are not corners of the specification.

The bank
--------

.. list-table:: Ports of fine_bank as the bench drives them
   :header-rows: 1

   * - Port
     - Bench node
     - Drive
   * - P, N
     - OUTP, OUTN
     - antiphase sine about the joint
   * - FINE0 to FINE7
     - FINE0 to FINE7
     - the code, each bit a PWL source at VSS or at the supply
   * - VDD
     - VDD
     - the corner's supply
   * - VSS
     - 0
     - ground

Bit k drives 2^k fine units through its own inverter from VDD, and a high
bit adds capacitance. The bench reads the ``.subckt`` line of ``fine_bank``
and stops when the cell is missing or its ports differ from the table.

Method
------

The bench holds the oscillator out and drives OUTP and OUTN with its
waveform, as the driven method of the plan does (architecture, Benches). It
steps the bank through its codes in one transient and takes the differential
capacitance of each code from the fundamental of the drive current over that
code's own window of whole cycles, with ``rosctank.driven``'s
``differential_admittance`` on the waveforms cut at the window's end. All
codes of one run share one mismatch draw.

The drive
~~~~~~~~~

.. list-table:: The drive
   :header-rows: 1

   * - Quantity
     - Setting
   * - frequency
     - 5.579 GHz
   * - amplitude on each side
     - a quarter of 1.669 Vpp, 0.417 V
   * - common mode
     - 0.952 V

The drive is the oscillator at the osc bench's mid code (MSB 16, LSB 16,
FINE 128) at typ on the dco_core schematic (``make osc-mid``), on the joint
that the osc bench's short form measured at typ (doc/osc_bench.rst). The
fine unit's capacitance depends on how far the swing carries its gates
about the joint towards the C-V knee (architecture, The block), so the
amplitude is the quantity that matters. The mid code is the middle of the
tuning window, where the specification's band lies once the extracted
units replace the schematic ones, and its amplitude lies between those of
the end codes (1.560 Vpp at the all-on code and 1.967 Vpp at the all-off
code). It was measured directly rather than interpolated between the end
codes. The three numbers are constants of ``rosctank/finebench.py``, with
the runs that gave them. ``--offset-mv`` moves the common mode for the long
form.

Codes and schedule
~~~~~~~~~~~~~~~~~~

The short form runs the codes 2^k - 1 and 2^k for k = 0 to 7, and 255, 16
codes in rising order from the operating point at code 0. Each code holds
for a settling time and then a window of two cycles. Each bit steps with a
20 ps edge, a quarter cycle after the previous window ends, so that the
steps that ngspice cuts short before the edge's breakpoint fall outside
every window. With the edge at the window's end the last cycle of each
window read up to 0.006 mean steps away from the first on an ideal bank.

Each bit's inverter swings the source and drain diffusion of its units and
its own routing (Bit drivers, below), and the settling time follows the
highest bit that the step to the code changes.

.. list-table:: Settling time before each window
   :header-rows: 1

   * - Step to the code
     - Cycles
   * - the first code, from the operating point
     - 2
   * - highest bit changed 0
     - 1
   * - highest bit changed 1 to 4, 6 or 7
     - 2
   * - highest bit changed 5
     - 3

The short form is 64 cycles, 11.5 ns. The settling times come from the long
form ``--hold 20`` on the extracted bank, which holds every code for 20
cycles and prints, for each code, the fewest cycles after which every later
two-cycle window lies within 0.01 mean steps of the last one. At typ it gave
1 cycle for codes 1, 2, 3, 7 and 31 and 2 cycles for every other code. The
slowest is code 32, which still lies 0.0045 mean steps from its settled
value after 2 cycles, because the tracks of bits 3 and 4, which rise at that
step, couple into BITN5 as it falls.

A schedule of exactly those cycles left too little margin under mismatch.
Over the 30 samples, codes 2 and 32 moved by up to 0.012 and 0.016 mean
steps within their windows, against the limit of 0.02 below, and a bank
whose span halves, as with bit 7 held on, doubles every such figure in
mean steps. Bits 1 and 5 therefore take one cycle more than the study
gave. With them, the nominal run's largest movement within a window fell
from 0.0084 to 0.0047 mean steps.

The maximum step is a 32nd of a cycle, with reltol 1e-4. On the extracted
bank the short form at 40 points a cycle moved no step by more than 0.0017
mean steps. The trapezoidal rule reads every capacitance high by
(2 pi / 32)^2 / 12, 0.32 %, so the figures in aF are 0.32 % high and the
figures in mean steps are not affected. An earlier schedule with reltol
1e-3 saved 5 % of the CPU time and moved the steps of bits 4 and 7 by up to
0.003 mean steps, so reltol stays at 1e-4.

Each code's capacitance must change by at most 0.02 mean steps between the
two cycles of its window, or the bench reports the code as not settled.
``settle_lsb`` is the largest such change.

Bit drivers
~~~~~~~~~~~

The bank was first drawn with one minimum inverter a bit (0.5 um NMOS and
1.0 um PMOS), the MSB and LSB banks' size. On the extracted bank every code
that switched bit 5, 6 or 7 was still moving after 40 cycles of the drive.
Magic puts 172 um2 of diffusion and 1.7 mm of its edge on BITN7, the source
and drain of its 256 devices, and about 700 fF in all with the routing and
the coupling to the tracks of bits 5 and 6. A probe deck with FINE7 alone
rising saw BITN7 fall from 1.20 V to 0.61 V in 2 ns and to within 1 mV of
VSS only after 10 ns. Near VSS the unit's capacitance follows BITN within
millivolts, so the code's capacitance followed the same tail. The probe
deck is not part of the project.

The inverters now grow with their load. ``fine_drivers`` of
``design/dco_core.yaml`` gives a 1.0 um NMOS and a 2.0 um PMOS finger, at
L = 0.13 um, and the fingers of each bit.

.. list-table:: Fine bank inverters
   :header-rows: 1

   * - Bit
     - Units
     - Fingers
     - NMOS width (um)
     - PMOS width (um)
   * - 0
     - 1
     - 1
     - 1
     - 2
   * - 1
     - 2
     - 2
     - 2
     - 4
   * - 2
     - 4
     - 2
     - 2
     - 4
   * - 3
     - 8
     - 4
     - 4
     - 8
   * - 4
     - 16
     - 4
     - 4
     - 8
   * - 5
     - 32
     - 8
     - 8
     - 16
   * - 6
     - 64
     - 16
     - 16
     - 32
   * - 7
     - 128
     - 32
     - 32
     - 64

The sizes were chosen on copies of the extracted bank with the inverters'
widths scaled, each held 20 cycles a code at typ. One 1.0 um finger for
every four units left codes 4 and 8 needing 3 cycles, since bits 2 and 3
carry more routing per unit, and bits 1 to 3 were doubled. The dco_core
schematic takes the same inverters. In the drawn bank each inverter's
fingers share one poly bar and one output bar, and the eight stand in a
row below the array with ptap1 and ntap1 every 2.4 um under their rails.

Figures
-------

.. list-table:: Figures of the fine bench
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - step_min_lsb
     - the least of the eight steps C(2^k) - C(2^k - 1), in mean steps
       (C(255) - C(0)) / 255
     - at least 0.5 (row fine_step_min)
   * - step_max_lsb
     - the greatest of the same eight steps, in mean steps
     - at most 1.5 (row fine_step_max)
   * - stepK_af, stepK_lsb
     - the step of bit K, C(2^K) - C(2^K - 1), in aF and in mean steps
     - none
   * - mean_step_af, span_ff, c0_ff
     - the mean step, C(255) - C(0), and C(0)
     - none
   * - settle_lsb, cycles, timepoints, cpu_s, ms_per_point
     - the settling check, the run's length in cycles, and ngspice's
       timepoints and CPU time of the transient
     - none

Under superposition every step of a binary bank equals the carry step of
the lowest bit that it sets, so the eight carry steps hold the least and the
greatest of the 255 steps that the rows name. The sweep below tests this.
The limits and the sample count are read from rows fine_step_min and
fine_step_max of ``spec.yaml``. ``figures.json`` in the run folder holds the
capacitance, conductance and settling of every code as well.

The bench exits with 1 when the span C(255) - C(0) is not positive, which
leaves no mean step and no figure, and when a code has not settled. A step
that is not positive is printed as an error with its figure. Under signoff
the bench then exits with 0, because the printed ``step_min_lsb`` fails row
fine_step_min by itself and signoff judges it, as the planted fault that
joins bit 7's BITN to VSS needs. A missed limit is printed as a note under
signoff and as an error outside it, where the bench exits with 1. A missing
or garbled file, vector or setting exits with 2, and a failed ngspice run
with 3.

``python3 -m rosctank.finebench samples FOLDER`` reads the records of every
mismatch sample in a signoff output folder and prints each sample's figures,
the mean and sigma of each carry step, and the number of samples that hold
both limits.

Check against a hand calculation
--------------------------------

``tests/cases/fine/ideal_bank.spice`` is a stand-in for ``fine_bank`` with
its ports, built from ideal elements for the test alone: 20 fF across P and
N, 5 fF from each side to VSS, 200 kOhm across, and a capacitor across P and
N whose value follows the FINE bits. Bit k is worth 2^k units of 50 aF times
1.2, 0.9, 1.06, 0.97, 1.01, 0.995, 1.002 and 0.999, so by hand its carry
steps are 60, 30, 62, 26, 58, 34, 56.4 and 37.2 aF, its mean step 50 aF,
step_min_lsb 0.52 (bit 3) and step_max_lsb 1.24 (bit 2).
``tests/test_finebench.py`` runs the bench's own deck and Fourier path on it
with 3 cycles of hold. Every step in mean steps equals the hand value within
1e-5, the steps and C(0) in aF equal the hand values times the trapezoidal
factor 1.0021 within 1e-4, the conductance is 5 uS within 1e-4, and every
code settles within one cycle.

Results
-------

The figures below were run on the bank that ``signoff run signoff/dco.toml
--only pex`` extracts from the drawn layout, with every inverter at the
sizes above. ``make fine`` runs the nominal forms in the order given, and
``make fine-samples`` the mismatch samples.

Nominal
~~~~~~~

.. code-block:: sh

   python3 -m rosctank.finebench --corner typ --netlist build/signoff/dco/netlists/fine_bank.spice
   python3 -m rosctank.finebench --corner typ

.. list-table:: Carry steps at typ, no mismatch
   :header-rows: 1

   * - Bit
     - Codes
     - Extracted (aF)
     - Extracted (mean steps)
     - Schematic (aF)
     - Schematic (mean steps)
   * - 0
     - 0 to 1
     - 36.81
     - 1.0011
     - 55.91
     - 1.0005
   * - 1
     - 1 to 2
     - 36.74
     - 0.9991
     - 55.85
     - 0.9995
   * - 2
     - 3 to 4
     - 36.68
     - 0.9976
     - 55.86
     - 0.9995
   * - 3
     - 7 to 8
     - 36.81
     - 1.0010
     - 55.89
     - 1.0002
   * - 4
     - 15 to 16
     - 36.73
     - 0.9988
     - 55.82
     - 0.9988
   * - 5
     - 31 to 32
     - 36.71
     - 0.9985
     - 55.86
     - 0.9996
   * - 6
     - 63 to 64
     - 36.67
     - 0.9973
     - 55.93
     - 1.0009
   * - 7
     - 127 to 128
     - 36.70
     - 0.9980
     - 55.73
     - 0.9972

On the extracted bank the mean step is 36.77 aF, the span 9.376 fF and C(0)
114.8 fF, so step_min_lsb is 0.9973 (bit 6) and step_max_lsb 1.0011
(bit 0). The unit bench's extracted fine unit gave 37.3 aF
(``design/unit_figures.yaml``). C(0) holds the routing of P and N, about
90 fF more than the schematic's 24.58 fF. On the schematic the mean step is
55.88 aF and the steps lie within 0.9972 (bit 7) and 1.0009 (bit 6). The
extracted run took 2,217 timepoints and 22.9 s of CPU, 10.3 ms a timepoint,
and the schematic run 2,284 timepoints and 14.9 s.

Settling over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~

Rows fine_step_min and fine_step_max are held at typ only, and the short
form's schedule is set there. The settling study at 20 cycles a code was
also run at the slow corner and at the sf and fs process corners (typ
supply and temperature), to show how far the dither can rely on a code
change settling.

.. list-table:: Cycles each code needs, extracted bank, --hold 20
   :header-rows: 1

   * - Corner
     - Most cycles
     - Codes that need more than 2
   * - typ
     - 2
     - none
   * - slow
     - 4
     - 32 (4), 8, 16, 127 and 128 (3)
   * - sf
     - 3
     - 32
   * - fs
     - 2
     - none

At the product's dither clock, f0/8, a code is held 8 cycles, so every code
settles well within it at these corners. The short form run at sf stops
with code 32 not settled (0.039 mean steps between the cycles of its
window), which is why the process corners below are given from the study.

Common mode and process
~~~~~~~~~~~~~~~~~~~~~~~

.. code-block:: sh

   python3 -m rosctank.finebench --corner typ --netlist build/signoff/dco/netlists/fine_bank.spice --offset-mv 40
   python3 -m rosctank.finebench --corner typ --netlist build/signoff/dco/netlists/fine_bank.spice --offset-mv -40
   python3 -m rosctank.finebench --corner typ --netlist build/signoff/dco/netlists/fine_bank.spice --process sf --hold 20
   python3 -m rosctank.finebench --corner typ --netlist build/signoff/dco/netlists/fine_bank.spice --process fs --hold 20

.. list-table:: Steps of the extracted bank, no mismatch
   :header-rows: 1

   * - Run
     - Mean step (aF)
     - step_min_lsb
     - step_max_lsb
   * - typ, common mode 0.912 V
     - 36.37
     - 0.9935
     - 1.0010
   * - typ, common mode 0.952 V
     - 36.77
     - 0.9973
     - 1.0011
   * - typ, common mode 0.992 V
     - 37.06
     - 0.9969
     - 1.0013
   * - sf, held 20 cycles
     - 35.61
     - 0.9981
     - 1.0002
   * - fs, held 20 cycles
     - 38.01
     - 0.9972
     - 1.0005

The mean step moves by 0.69 aF, 1.9 %, over 80 mV of common mode, and by
2.40 aF, 6.5 %, from sf to fs. No nominal step leaves 0.98 to 1.01 mean
steps in any of these runs, so the bank's own systematic spread is far
inside the rows, and mismatch alone decides them. The sensitivity to Vth is
not run.

Full sweep
~~~~~~~~~~

.. code-block:: sh

   python3 -m rosctank.finebench --corner typ --netlist build/signoff/dco/netlists/fine_bank.spice --sweep

The long form runs all 256 codes in rising order in one transient with the
short form's settling times, 900 cycles, 30,885 timepoints and 301 s of CPU.
Its carry steps equal the short form's within 0.003 mean steps. Over all 255
steps the least is 0.9933 and the greatest 1.0058 mean steps. Each measured
step lies within 0.0047 mean steps of its superposed value, the carry step
of the lowest bit that it sets, and every code's capacitance lies within
0.0041 mean steps of C(0) plus the sum of its bits' C(2^k) - C(0). The
superposition that the short form relies on holds at typ on the extracted
bank to within the bench's own settling residual.

Mismatch samples
~~~~~~~~~~~~~~~~

signoff runs the bench on the extracted bank at typ with 30 mismatch
samples, seeds 1 to 30, for rows fine_step_min and fine_step_max. The same
30 samples were run outside CI with

.. code-block:: sh

   taskset -c 4,5 signoff sim signoff/dco.toml fine --corner typ --samples 30 -j 2
   python3 -m rosctank.finebench samples build/signoff/dco.sim.fine/spec/fine

12 of the 30 samples hold both limits. In 13 samples step_min_lsb lies
under 0.5, down to -0.017 (seed 11), where bit 6's step is 0.62 aF below
zero, and in 8 samples step_max_lsb lies over 1.5, up to 2.496 (seed 19).
3 samples miss both. Every miss is at bit 4, 5, 6 or 7. An earlier run of
these samples lost seed 11, because the bench printed its step that is not
positive as an error, which signoff takes for a failed run. Such a step is
now printed as a note under signoff, and its figure fails row
fine_step_min.

.. list-table:: Each sample at typ on the extracted bank, signoff sim
   :header-rows: 1

   * - Seed
     - step_min_lsb
     - Its bit
     - step_max_lsb
     - Its bit
     - Both limits held
   * - 1
     - 0.425
     - 4
     - 1.094
     - 0
     - no
   * - 2
     - 0.471
     - 6
     - 1.403
     - 5
     - no
   * - 3
     - 0.509
     - 7
     - 1.258
     - 3
     - yes
   * - 4
     - 0.851
     - 4
     - 1.065
     - 3
     - yes
   * - 5
     - 0.826
     - 3
     - 1.173
     - 7
     - yes
   * - 6
     - 0.441
     - 7
     - 1.085
     - 6
     - no
   * - 7
     - 0.506
     - 4
     - 1.094
     - 0
     - yes
   * - 8
     - 0.831
     - 2
     - 1.881
     - 7
     - no
   * - 9
     - 0.649
     - 5
     - 1.106
     - 2
     - yes
   * - 10
     - 0.263
     - 6
     - 1.842
     - 7
     - no
   * - 11
     - -0.017
     - 6
     - 1.390
     - 7
     - no
   * - 12
     - 0.383
     - 7
     - 1.347
     - 6
     - no
   * - 13
     - 0.403
     - 7
     - 1.254
     - 2
     - no
   * - 14
     - 0.600
     - 7
     - 1.197
     - 3
     - yes
   * - 15
     - 0.766
     - 5
     - 1.681
     - 7
     - no
   * - 16
     - 0.938
     - 3
     - 1.495
     - 7
     - yes
   * - 17
     - 0.466
     - 6
     - 1.458
     - 5
     - no
   * - 18
     - 0.229
     - 6
     - 1.538
     - 4
     - no
   * - 19
     - 0.744
     - 5
     - 2.496
     - 7
     - no
   * - 20
     - 0.882
     - 3
     - 1.522
     - 6
     - no
   * - 21
     - 0.462
     - 5
     - 1.496
     - 6
     - no
   * - 22
     - 0.387
     - 6
     - 1.617
     - 7
     - no
   * - 23
     - 0.653
     - 7
     - 1.150
     - 5
     - yes
   * - 24
     - 0.829
     - 6
     - 1.388
     - 7
     - yes
   * - 25
     - 0.816
     - 3
     - 1.388
     - 6
     - yes
   * - 26
     - 0.436
     - 7
     - 1.409
     - 5
     - no
   * - 27
     - 0.523
     - 5
     - 1.185
     - 3
     - yes
   * - 28
     - 0.777
     - 4
     - 1.677
     - 6
     - no
   * - 29
     - 0.706
     - 3
     - 1.092
     - 5
     - yes
   * - 30
     - 0.396
     - 6
     - 1.397
     - 5
     - no

.. list-table:: Sigma of each carry step over the 30 samples, extracted, in mean steps
   :header-rows: 1

   * - Bit
     - Units turned over
     - Measured mean
     - Measured sigma
     - Predicted sigma
   * - 0
     - 1
     - 1.010
     - 0.042
     - 0.037
   * - 1
     - 3
     - 0.991
     - 0.070
     - 0.065
   * - 2
     - 7
     - 1.002
     - 0.128
     - 0.099
   * - 3
     - 15
     - 0.987
     - 0.184
     - 0.145
   * - 4
     - 31
     - 0.956
     - 0.236
     - 0.208
   * - 5
     - 63
     - 0.986
     - 0.282
     - 0.297
   * - 6
     - 127
     - 0.892
     - 0.420
     - 0.421
   * - 7
     - 255
     - 1.039
     - 0.526
     - 0.597

The predicted sigma is the square root of the units turned over times the
extracted unit's sigma of attempt 1, 3.74 % (doc/units_report.rst, Fine
unit Monte Carlo). The 127 to 128 step has a measured sigma of 0.526 mean
steps against the 0.597 predicted, and lies within the limits in 19 of the
30 samples. The 90 % interval of a sigma from 30 samples spans 0.83 to 1.28
of it. Every bit's measured sigma lies inside that interval of its
prediction except bit 2's, at 1.29 times it. The bank misses row 6 as the unit Monte Carlo predicted. The
three attempts of the out-of-reach procedure are in
doc/fine_bank_report.rst.

The transient of each sample took 2,209 to 2,226 timepoints and 21.4 to
25.3 s of CPU, 22.9 s on average. The bench's processes took 733 s in all,
and the 30 samples ran in 6 min 33 s on two cores while the other six
cores ran two more such runs and a fault check. The plan gives the fine
bench 6 minutes on 2 cores in CI, 720 s of CPU, so the run is about 2 %
over it in CPU. The largest movement of a code within its window was
0.0068 mean steps.

Bit 7 held on
~~~~~~~~~~~~~

The planted fault ``fine_msb_short`` (``tests/faults/fine_msb_short.patch``)
carries bit 7's BITN trunk down to the inverters' VSS rail in the layout
script, so the 128 units of bit 7 stay on whatever FINE7 is. signoff has
two entries for it. ``fine_msb_short_lvs`` rebuilds the layout and lvs
fails on fine_bank. ``fine_msb_short_steps`` rebuilds the layout, and
signoff extracts it and runs the fine bench's 30 samples for row
fine_step_min.

On the faulted bank the step from 127 to 128 loses the 127 units of bits 0
to 6 while bit 7's units stay on, and the span C(255) - C(0) holds only
those 127 units, so the mean step halves. Without mismatch,
``python3 -m rosctank.finebench --corner typ --netlist`` on signoff's
extraction of a patched copy read a step of -4,670 aF from 127 to 128,
a mean step of 18.31 aF and step_min_lsb of -255.0, with every code
settled (0.0099 mean steps at most within a window). The bench printed the
step as an error and both rows as missed, and exited with 1.

``signoff run --only faults`` on a copy of ``signoff/dco.toml`` that keeps
this fault alone read step_min_lsb of -255 in all 30 samples of the faulted
bank, in 381 s. Row fine_step_min fails on the clean bank as well, since
it is out of reach (doc/fine_bank_report.rst), so signoff reports that the
fault can catch nothing and it is listed in ``signoff/pending``. The clean
and faulted runs together took 752 s on two cores. Before bits 1 and 5 had
their extra settling cycle, every faulted sample stopped with code 32 not
settled, at 0.024 to 0.045 mean steps within its window, because the halved
mean step doubles that figure.
