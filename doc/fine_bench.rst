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
``build/fine/NAME``, on ``build/schematic/fine_unit.spice`` and
``build/schematic/fine_bank.spice``, with a header of its own.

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

The bank's inverters are minimum devices (those of design/dco_core.yaml),
and the BITN node of a large bit settles over several cycles. The settling
time therefore follows the highest bit that the step to the code changes.

.. list-table:: Settling time before each window
   :header-rows: 1

   * - Step to the code
     - Cycles
   * - the first code, from the operating point
     - 2
   * - highest bit changed 0 to 3
     - 1
   * - highest bit changed 4
     - 2
   * - highest bit changed 5
     - 3
   * - highest bit changed 6
     - 5
   * - highest bit changed 7
     - 10

The short form is 72 cycles, 12.9 ns. The settling times come from the long
form ``python3 -m rosctank.finebench --corner typ --hold 14``, which holds
every code for 14 cycles and prints, for each code, the fewest cycles after
which every later two-cycle window lies within 0.01 mean steps of the last
one. At typ on the schematic it gave 1 cycle for every code up to 15 and for
31, 2 for 16 and 63, 3 for 32 and 127, 5 for 64 and 255 and 10 for 128. At
10 cycles code 128 still reads 0.007 mean steps under its settled value, and
at 5 cycles code 64 reads 0.004 under it. Bit 7 turning on is the slowest
step, since the minimum NMOS of its inverter pulls the BITN node of 128 units
low against their inversion charge.

The maximum step is a fortieth of a cycle, with reltol 1e-4. The short form
at 128 points a cycle (``--points 128``) moved no step by more than
0.00014 mean steps. The trapezoidal rule reads every capacitance high by
(2 pi / 40)^2 / 12, 0.21 %, at 40 points a cycle, so the figures in aF are
0.21 % high, and the figures in mean steps are not affected. A run of an
earlier schedule with the bench's options set to reltol 1e-3 saved 5 % of
the CPU time and moved the steps of bits 4 and 7 by up to 0.003 mean steps,
so reltol stays at 1e-4.

Each code's capacitance must change by at most 0.02 mean steps between the
two cycles of its window, or the bench reports the code as not settled.
``settle_lsb`` is the largest such change.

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

Nominal
~~~~~~~

.. code-block:: sh

   PYTHONPATH=$PWD taskset -c 6,7 python3 -m rosctank.finebench --corner typ

.. list-table:: Carry steps at typ on the schematic, no mismatch
   :header-rows: 1

   * - Bit
     - Codes
     - Step (aF)
     - Step (mean steps)
   * - 0
     - 0 to 1
     - 55.95
     - 1.0029
   * - 1
     - 1 to 2
     - 55.82
     - 1.0006
   * - 2
     - 3 to 4
     - 55.80
     - 1.0002
   * - 3
     - 7 to 8
     - 55.72
     - 0.9988
   * - 4
     - 15 to 16
     - 55.55
     - 0.9958
   * - 5
     - 31 to 32
     - 55.32
     - 0.9917
   * - 6
     - 63 to 64
     - 54.98
     - 0.9855
   * - 7
     - 127 to 128
     - 54.67
     - 0.9799

The mean step is 55.79 aF, the span 14.23 fF and C(0) 24.55 fF, so
step_min_lsb is 0.980 (bit 7) and step_max_lsb 1.003 (bit 0). The unit
bench's schematic fine unit gave 56.63 aF at typ with 0.2 V of drive on each
side about 0.951 V (doc/units_report.rst). The bank's steps fall by 2.3 %
from bit 0 to bit 7. At 14 cycles of hold the steps of bits 6 and 7 read
0.989 and 0.987, so 0.004 and 0.007 of the fall are the bench's settling
residual and the rest is the bank.

The run took 3,011 timepoints and 35.4 s of CPU, 11.8 ms a timepoint,
while the sweep below ran on the other core. The mismatch samples below
give the cost of two runs at once.

Common mode
~~~~~~~~~~~

.. code-block:: sh

   PYTHONPATH=$PWD taskset -c 6 python3 -m rosctank.finebench --corner typ --offset-mv 40
   PYTHONPATH=$PWD taskset -c 6 python3 -m rosctank.finebench --corner typ --offset-mv -40

.. list-table:: Steps at the joint plus and minus 40 mV, typ, schematic
   :header-rows: 1

   * - Common mode
     - Mean step (aF)
     - step_min_lsb
     - step_max_lsb
   * - 0.912 V
     - 55.14
     - 0.9686
     - 1.0034
   * - 0.952 V
     - 55.79
     - 0.9799
     - 1.0029
   * - 0.992 V
     - 56.27
     - 0.9865
     - 1.0026

The mean step moves by about 1.4 aF, 2.5 %, over 80 mV of common mode, and
the fall from bit 0 to bit 7 grows as the joint falls. The sensitivity to
Vth is not run.

Bit 7 held on
~~~~~~~~~~~~~

The planted fault ``fine_msb_short`` joins bit 7's BITN to VSS in the
layout. A copy of the schematic bank with the 128 units of bit 7 on VSS in
place of BITN7, run with ``--netlist``, gave a step of -7085 aF from 127 to
128 and a mean step of 27.78 aF, half the bank's, since the span loses those
128 units. step_min_lsb is therefore -255 rather than the -127 of the plan,
and the bench printed the step as an error and both rows as missed and
exited with 1. The layout fault itself needs the bank's extraction and was
not run.

Full sweep
~~~~~~~~~~

.. code-block:: sh

   PYTHONPATH=$PWD taskset -c 6,7 python3 -m rosctank.finebench --corner typ --sweep

The long form runs all 256 codes in rising order in one transient with the
short form's settling times, 802 cycles, 34,165 timepoints and 282 s of CPU.
Its carry steps equal the short form's within 0.0003 mean steps. Over all
255 steps the least is 0.9796 and the greatest 1.0078 mean steps. Each
measured step lies within 0.005 mean steps of its superposed value, the
carry step of the lowest bit that it sets, and every code's capacitance lies
within 0.011 mean steps of C(0) plus the sum of its bits' C(2^k) - C(0). The
largest departure is the step from 128 to 129, which follows the 0.007 mean
steps by which code 128 is still short of settling. The superposition that
the short form relies on holds at typ to within the bench's own settling
residual.

Mismatch samples
~~~~~~~~~~~~~~~~

signoff ran the bench on the schematic bank at typ with 30 mismatch
samples, seeds 1 to 30, from a copy of ``signoff/dco.toml`` that adds
``fine_bank`` to the library with no layout and the bench entry ``fine``
(the integrator's lines are in the report of this branch):

.. code-block:: sh

   PYTHONPATH=$PWD taskset -c 6,7 signoff sim signoff/dco.toml fine --schematic --corner typ --samples 30 -j 2
   PYTHONPATH=$PWD python3 -m rosctank.finebench samples build/signoff/dco.sim.fine/spec/fine

Every sample's bench exited with 0, and signoff reported both rows missed.
13 of the 30 samples hold both limits. In 9 samples step_min_lsb lies under
0.5, down to 0.024 (seed 28), and in 8 samples step_max_lsb lies over 1.5,
up to 2.112 (seed 9). No sample misses both. Every miss is at bit 5, 6 or 7.

.. list-table:: Each sample at typ on the schematic, signoff sim
   :header-rows: 1

   * - Seed
     - step_min_lsb
     - Its bit
     - step_max_lsb
     - Its bit
     - Both limits held
   * - 1
     - 0.721
     - 5
     - 1.298
     - 6
     - yes
   * - 2
     - 0.869
     - 5
     - 1.556
     - 7
     - no
   * - 3
     - 0.894
     - 6
     - 1.327
     - 7
     - yes
   * - 4
     - 0.633
     - 6
     - 1.216
     - 7
     - yes
   * - 5
     - 0.628
     - 5
     - 1.769
     - 6
     - no
   * - 6
     - 0.435
     - 6
     - 1.083
     - 2
     - no
   * - 7
     - 0.363
     - 7
     - 1.414
     - 6
     - no
   * - 8
     - 0.805
     - 6
     - 1.178
     - 7
     - yes
   * - 9
     - 0.849
     - 4
     - 2.112
     - 7
     - no
   * - 10
     - 0.850
     - 6
     - 1.278
     - 4
     - yes
   * - 11
     - 0.743
     - 3
     - 1.749
     - 6
     - no
   * - 12
     - 0.848
     - 5
     - 1.227
     - 7
     - yes
   * - 13
     - 0.893
     - 4
     - 1.702
     - 7
     - no
   * - 14
     - 0.433
     - 5
     - 1.112
     - 2
     - no
   * - 15
     - 0.728
     - 3
     - 1.405
     - 7
     - yes
   * - 16
     - 0.279
     - 6
     - 1.410
     - 7
     - no
   * - 17
     - 0.467
     - 7
     - 1.220
     - 5
     - no
   * - 18
     - 0.910
     - 6
     - 1.469
     - 7
     - yes
   * - 19
     - 0.826
     - 6
     - 1.580
     - 7
     - no
   * - 20
     - 0.089
     - 7
     - 1.293
     - 6
     - no
   * - 21
     - 0.741
     - 6
     - 1.204
     - 4
     - yes
   * - 22
     - 0.217
     - 6
     - 1.377
     - 7
     - no
   * - 23
     - 0.807
     - 5
     - 1.033
     - 0
     - yes
   * - 24
     - 0.812
     - 7
     - 1.353
     - 4
     - yes
   * - 25
     - 0.940
     - 1
     - 1.599
     - 6
     - no
   * - 26
     - 0.328
     - 7
     - 1.161
     - 5
     - no
   * - 27
     - 0.952
     - 3
     - 1.242
     - 6
     - yes
   * - 28
     - 0.024
     - 6
     - 1.373
     - 7
     - no
   * - 29
     - 0.799
     - 5
     - 1.752
     - 6
     - no
   * - 30
     - 0.707
     - 7
     - 1.418
     - 6
     - yes

.. list-table:: Sigma of each carry step over the 30 samples, in mean steps
   :header-rows: 1

   * - Bit
     - Units turned over
     - Measured mean
     - Measured sigma
     - Predicted sigma
   * - 0
     - 1
     - 0.998
     - 0.027
     - 0.034
   * - 1
     - 3
     - 1.009
     - 0.039
     - 0.060
   * - 2
     - 7
     - 1.006
     - 0.082
     - 0.091
   * - 3
     - 15
     - 0.955
     - 0.117
     - 0.133
   * - 4
     - 31
     - 1.040
     - 0.147
     - 0.191
   * - 5
     - 63
     - 0.990
     - 0.236
     - 0.273
   * - 6
     - 127
     - 1.035
     - 0.439
     - 0.387
   * - 7
     - 255
     - 1.061
     - 0.451
     - 0.549

The predicted sigma is the square root of the units turned over times the
unit sigma of attempt 1 on the schematic, 3.437 % (doc/units_report.rst,
Fine unit Monte Carlo). That attempt put the 127 to 128 step's sigma at
0.549 mean steps, the chance that one sample holds it within the limits at
0.638 and the chance that all 30 samples hold it at 1.4e-6. In the bank the
127 to 128 step has a sigma of 0.451 mean steps and lies within the limits
in 22 of the 30 samples, and all eight steps do so in 13. The measured sigma
lies under the prediction at every bit but bit 6, by up to a third at
bit 1, and the 90 % interval of a sigma from 30 samples spans 0.83 to 1.28
of it. The bench drives each side with 0.417 V against the unit bench's
0.2 V, and the unit's mismatch at this swing was not run. The bank misses
row 6 on the schematic as attempt 1 predicted. This run changes nothing in
the bank or its drive, and it is the bank result of attempt 1, not a new
attempt (doc/fine_bank_report.rst).

The transient of each sample took 3,007 to 3,020 timepoints and 19.9 to
28.5 s of CPU, 24.5 s on average, at 6.6 to 9.5 ms a timepoint. The bench's
processes took 20.9 to 29.9 s each and 771 s in all, and the 30 samples ran
in 6 min 47 s on two cores, from the first sample's header to the last
record. The plan gives the fine bench 6 minutes on 2 cores in CI, 720 s of
CPU, so the run was 7 % over it while other work kept the machine's load
average near 5. The 10 cycles of bit 7 and the 5 cycles of bit 6, twice,
are 25 of the 72 cycles.

On the extracted bank
---------------------

Rows fine_step_min and fine_step_max are judged on the bank that Magic
extracts from the drawn layout, which carries 987 fF of wiring. There the
bits' nets load their minimum inverters far more than in the schematic, up
to 395 fF on BITN7, mostly the units' own source and drain diffusion. The
30 samples of ``signoff sim signoff/dco.toml fine --corner typ --samples 30
-j 2``, with the bench's ``[[bench]]`` entry in the configuration, all
stopped with a code that had not settled within the bench's schedule (the
first, code 1, moved by 0.023 mean steps between the two cycles of its
window), so no sample gave a figure. They took 8 min 14 s on two cores, at
about 3,000 timepoints and 33 s of CPU a sample.

Without mismatch and with every code held for 40 cycles,
``python3 -m rosctank.finebench --corner typ --netlist build/signoff/dco/netlists/fine_bank.spice --hold 40``
gave a mean step of 36.7 aF, close to the extracted unit's 37.3 aF of
``design/unit_figures.yaml``, and steps of 0.996 to 1.068 mean steps for
bits 0 to 6. The codes that switch bits 5 to 7 had still not settled after
40 cycles (7.2 ns), and the 127 to 128 step read -1.98 mean steps.

A probe deck of the extracted bank under the same drive, with FINE7 alone
rising at 2 ns, shows why. BITN7 fell from 1.20 V to 0.61 V 2 ns after the
edge, to 0.20 V after 4 ns, 0.04 V after 6 ns and 1 mV after 10 ns, a slew
followed by a tail with a time constant near 1.1 ns. Magic puts 172 um2 of
diffusion and 1.7 mm of its edge on BITN7, the source and drain of its
256 devices, and the minimum inverter of the design file has to swing all
of it. Near the bottom of the swing the unit's capacitance follows BITN
within millivolts, so a code that turns bit 7 on needs about 10 ns, some
56 cycles of the drive, before its capacitance settles. That is also far
longer than a dither clock of a few cycles. The bit drivers of the fine
bank need to grow with their bit's load, and until they do, rows
fine_step_min and fine_step_max are not measured on the extracted bank.
The probe deck is not part of the project.

The bench's ``[[bench]]`` entry is therefore kept out of
``signoff/dco.toml`` for now, so the two rows fail in CI with no bench named
fine and stay pending. The 30 samples would only stop unmeasured, after 8 to
10 minutes that the CI budget does not have. ``make fine-samples`` runs them
with the entry added to a copy of the configuration in ``build/``.

