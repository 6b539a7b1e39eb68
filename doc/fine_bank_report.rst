Fine bank matching
==================

Specification row 6 holds every one of 30 fixed-seed mismatch samples of
the fine bank at typ, after extraction, to a step of 0.5 to 1.5 mean steps
(rows fine_step_min and fine_step_max). The bank is the 8-bit binary bank
of 255 switched fine_unit cells and one dummy in the drawn 16 by 16 array,
each unit a pair of 0.15 by 0.13 um sg13_lv_nmos devices in series through
BITN. The 127 to 128 carry turns all 255 units over, so its sigma is
sqrt(255) unit sigmas in LSB, and the architecture expects the row out of
reach (Architecture, Fine-bank matching, and the design review, finding 3).

The out-of-reach procedure takes three recorded attempts, each changing one
thing that the requirements leave open. None of them changes the bank plan,
the unit's size or the binary weights. Each attempt is predicted from a
30-sample Monte Carlo of the unit alone, and then measured by the fine bench
with 30 samples on the bank.

Prediction from the unit
------------------------

``python3 -m rosctank.montecarlo --run`` runs
``signoff sim signoff/dco.toml fine_unit --corner typ --samples 30 --schematic``
with seeds 1 to 30, and ``--extracted`` drops ``--schematic``. A
``--drive KEY=VALUE`` option writes a copy of the design file with that
change of its drive section, and a copy of the sign-off configuration whose
fine_unit bench reads it, beside the output folder. Each sample's step is
the unit bench's on-state minus off-state capacitance at 4.9 GHz.

From the 30 steps the command gives the unit sigma over the mean, its 90 %
chi-square interval, the carry sigma sqrt(255) sigma/mean in LSB, and the
chance that all 30 samples hold the carry within 0.5 to 1.5 LSB, which is
the 30th power of the normal chance for one sample. The other carries only
add to the miss. Every run below used ``-j 2`` on two cores.

.. list-table:: Predictions of the three attempts (typ, 30 samples, seeds 1 to 30)
   :header-rows: 1

   * - Attempt
     - Netlist
     - Mean step (aF)
     - Unit sigma (%)
     - 90 % interval (%)
     - Carry sigma (LSB)
     - Chance all 30 hold
   * - 1, committed drive
     - schematic
     - 55.74
     - 3.44
     - 2.84 to 4.40
     - 0.549
     - 1.4e-6
   * - 1, committed drive
     - extracted
     - 37.21
     - 3.74
     - 3.09 to 4.79
     - 0.598
     - 1.9e-7
   * - 2, common mode at VDD
     - schematic
     - 56.64
     - 3.43
     - 2.83 to 4.38
     - 0.547
     - 1.5e-6
   * - 2, common mode at VDD
     - extracted
     - 37.74
     - 3.71
     - 3.06 to 4.74
     - 0.592
     - 2.4e-7
   * - 3, drawn bit map
     - extracted unit and bit map
     - 37.21
     - 3.74
     - 3.09 to 4.79
     - 0.598
     - 1.9e-7

The runs were made by these commands, each from the project's root with
``PYTHONPATH`` set to it and under ``taskset -c 4,5``.

.. list-table:: Commands of the unit Monte Carlo
   :header-rows: 1

   * - Run
     - Command
   * - attempt 1, schematic
     - ``python3 -m rosctank.montecarlo --run -j 2 --out build/attempt1_mc/schematic``
   * - attempt 1, extracted
     - ``python3 -m rosctank.montecarlo --run -j 2 --out build/mc/attempt1_extracted --extracted``
   * - attempt 2, schematic
     - ``python3 -m rosctank.montecarlo --run -j 2 --out build/mc/attempt2_schematic --drive common_mode=vdd``
   * - attempt 2, extracted
     - ``python3 -m rosctank.montecarlo --run -j 2 --out build/mc/attempt2_extracted --extracted --drive common_mode=vdd``

The extracted run of attempt 1 repeats the figures of the units report
(Fine unit Monte Carlo), 0.598 LSB and 1.9e-7.

Drive amplitude
---------------

The unit bench drives each side at drive.amplitude_v of the design file,
0.2 V, while the osc bench measured about 0.8 V of differential peak on the
dco_core schematic at typ, 0.4 V a side. The same runs with
``--drive amplitude_v=0.4`` give the figures at that amplitude. They change
no committed value.

.. list-table:: Predictions at 0.4 V a side (typ, 30 samples)
   :header-rows: 1

   * - Attempt
     - Netlist
     - Unit sigma (%)
     - Carry sigma (LSB)
     - Chance all 30 hold
     - Largest voltage across a device (V)
   * - 1
     - schematic
     - 3.50
     - 0.558
     - 9.3e-7
     - 1.35
   * - 1
     - extracted
     - 3.84
     - 0.614
     - 1.0e-7
     - 1.35
   * - 2
     - schematic
     - 3.43
     - 0.548
     - 1.4e-6
     - 1.60
   * - 2
     - extracted
     - 3.72
     - 0.594
     - 2.3e-7
     - 1.60

Attempt 1, the committed unit
-----------------------------

Attempt 1 changes nothing. The units are driven about the regulator's
joint, 0.95 V at typ, with BITN at VSS for a unit that is on and at VDD for
one that is off. Its record is in the units report (Fine unit Monte Carlo).

Attempt 2, the common mode
--------------------------

With BITN at VSS the gate swings 0.95 V plus and minus the amplitude over
an inverted channel. With BITN at VDD the source and drain sit above the
gate, the channel is cut off, and the gate sees the depleted substrate and
its overlaps. A threshold shift moves the on state along the knee of its
C-V curve, and the off state along its depletion slope, in opposite
senses of capacitance, so both add to the step's spread. The levels that
the block can make from VDD and VSS are already at the rails, and any level
between them brings a state nearer its knee.

Short schematic runs measured the step's sensitivity to each mismatch
parameter of the kit's model (4 nm of width, 2 nm of length and
0.0039 V um over the root of the area of threshold, 27.9 mV on this
device), one device changed by one sigma at a time. The unit sigma is the
root sum of squares of twice each device's share. These runs were made by a
script under build/ that is not part of the project and cannot be rerun
from it, so the table is a guide and not a record.

.. list-table:: Step sensitivity on the schematic (typ, one device, one sigma)
   :header-rows: 1

   * - Common mode (V)
     - Amplitude (V)
     - BITN on and off (V)
     - Step (aF)
     - Width (%)
     - Length (%)
     - Threshold (%)
     - Unit sigma (%)
   * - 0.95
     - 0.2
     - 0 and 1.2
     - 56.63
     - 1.23
     - 1.56
     - 0.17
     - 2.82
   * - 0.95
     - 0.2
     - 0 and 0.95
     - 54.14
     - 1.23
     - 1.63
     - 0.21
     - 2.90
   * - 0.95
     - 0.2
     - 0 and 0.6
     - 48.16
     - 1.27
     - 1.53
     - -1.51
     - 3.53
   * - 0.95
     - 0.2
     - 0.3 and 1.2
     - 44.43
     - 1.15
     - 1.86
     - 2.25
     - 4.44
   * - 0.95
     - 0.4
     - 0 and 1.2
     - 55.81
     - 1.23
     - 1.57
     - 0.29
     - 2.85
   * - 0.8
     - 0.4
     - 0 and 1.2
     - 52.32
     - 1.20
     - 1.63
     - 0.92
     - 3.14
   * - 1.2
     - 0.2
     - 0 and 1.2
     - 57.51
     - 1.24
     - 1.58
     - 0.02
     - 2.84

The width and length terms are the random mismatch of the drawn area, and
together they give 2.80 %, which no bias changes. The threshold term is
the only one that the drive reaches, and at the committed drive it is
0.17 % of the step, 0.29 % at the core's amplitude. Every BITN level
between the rails raises the unit sigma. Raising the common mode is the
one change that lowers the threshold term, and at VDD it falls to 0.02 %.
Attempt 2 therefore drives the units about VDD (drive.common_mode: vdd),
the centre tap tied to VDD in place of the regulator's joint.

With the same seeds the unit sigma falls from 3.44 % to 3.43 % on the
schematic and from 3.74 % to 3.71 % extracted, and the chance that all 30
hold rises from 1.9e-7 to 2.4e-7. The attempt confirms the analysis. It
also raises the largest voltage across a device from 1.35 V to 1.60 V at
typ with the core's 0.4 V a side. At fast, VDD of 1.32 V plus 0.4 V gives
1.72 V by hand, above the 1.65 V stress limit, which was not simulated.

The 30-sample sigma of the committed unit on the schematic, 3.44 %, lies
above the 2.82 % of the sensitivity table. As a second check the same bench
ran 100 samples with seeds 1 to 100 (``signoff sim signoff/dco.toml
fine_unit --corner typ --samples 100 -j 2 --schematic --out
build/mc/attempt1_schematic_100``, read with ``rosctank.montecarlo.collect``
and ``predict``). It gave a mean step of 56.39 aF and a unit sigma of
3.08 %, with a 90 % interval of 2.76 to 3.49 % that holds the table's
figure. Its carry sigma is 0.491 LSB, and the chance that all 30 hold is
1.5e-5 on the schematic. The first 30 seeds drew a sigma near the top of
its interval.

Attempt 3, the placement
------------------------

The drawn bank places the units by the ordered-dither bit map of the fine
bank's design file (bit_map), with bit 7 on a checkerboard over the whole
array and every bit from 1 to 7 point-symmetric about the array's centre.
Placement sets which units a bit takes, so it sets the share of a
gradient across the array that lands on each bit. It cannot change the
random mismatch of a unit, which the kit models as independent from device
to device and which sets the sigma above.

The prediction of attempt 3 is therefore the random part of attempt 1's
extracted unit, 0.598 LSB, with the step's centre moved by the gradient
term. ``rosctank.montecarlo.gradient_offset`` gives that term from the bit
map for a linear gradient of the unit step across the array. Bits 1 to 7
cancel it exactly, and bit 0, half a pitch off the centre in each
direction, leaves half the gradient per pitch. A gradient of 1 % of the
unit step per pitch, 16 % across the array, moves the carry by 0.005 LSB,
and the chance that all 30 hold stays 1.9e-7. The same gradient of 0.1 %
per pitch on a map that fills the rows in bit order moves the carry by
-1.02 LSB and the chance falls to 1.7e-22. That gradient term is what the
bit map removes. A second-order gradient was not computed.

Bank results
------------

The fine bench (``rosctank/finebench.py``, doc/fine_bench.rst) drives the
bank with the oscillator's waveform at typ, with seeds 1 to 30. Attempt 1
changes nothing, and its record is the schematic bank, which has no
placement. Attempt 3 is the drawn bank as committed, whose extraction is
what signoff judges, so its result is also the design's. Attempt 2 is the
drawn bank with the drive's common mode at VDD, 1.2 V at typ, in place of
the joint's 0.952 V. All three were run with the bank's final inverters and
the short form's final schedule (doc/fine_bench.rst, Bit drivers).

.. list-table:: Commands of the bank results (typ, 30 samples, seeds 1 to 30)
   :header-rows: 1

   * - Attempt
     - Command
   * - 1
     - ``taskset -c 6,7 signoff sim signoff/dco.toml fine --schematic --corner typ --samples 30 -j 2 --out build/signoff/fine_schematic``
   * - 2
     - ``taskset -c 2,3 make fine-attempt2``
   * - 3
     - ``taskset -c 4,5 signoff sim signoff/dco.toml fine --corner typ --samples 30 -j 2``

``make fine-attempt2`` writes a copy of ``signoff/dco.toml`` whose fine
bench takes ``--offset-mv 248`` and runs the same 30 samples with it. Each
run's samples were read with ``python3 -m rosctank.finebench samples``.

.. list-table:: 30-sample bank results (typ)
   :header-rows: 1

   * - Attempt
     - Change
     - Netlist
     - Worst fine.step_min_lsb
     - Worst fine.step_max_lsb
     - Samples within 0.5 to 1.5
     - 127 to 128 sigma (LSB)
   * - 1
     - none
     - schematic bank
     - 0.043 (seed 28)
     - 2.124 (seed 9)
     - 13 of 30
     - 0.450
   * - 2
     - common mode at VDD
     - extracted bank
     - -0.015 (seed 11)
     - 2.550 (seed 19)
     - 11 of 30
     - 0.529
   * - 3
     - drawn bit map
     - extracted bank
     - -0.017 (seed 11)
     - 2.496 (seed 19)
     - 12 of 30
     - 0.526

Every attempt misses both rows, as each prediction said. The best figures
on the extracted bank are a least step of -0.015 mean steps (attempt 2) and
a greatest step of 2.496 mean steps (attempt 3). The worst samples are the
same seeds in attempts 2 and 3, since the mismatch draw is the same and
only the bias moved. The measured carry sigma of each attempt lies under
its prediction (0.549, 0.592 and 0.598 LSB), by 11 to 18 %, inside the
spread of a sigma from 30 samples.

The attempts confirm the analysis above. The random mismatch of the
minimum unit, which the requirements fix, sets the 127 to 128 step's sigma
near 0.5 LSB, and the chance that 30 samples all hold it is of the order of
1e-7 whatever the bias or placement. Rows fine_step_min and fine_step_max
are therefore out of reach with this bank plan, and stand at a release as
unmet with the figures above. Attempt 2 also raises the largest voltage
across a fine device past the stress limit at fast by hand, so the design
keeps the committed drive, the joint.

Long forms
----------

The long forms of the fine bench ran without mismatch on the extracted bank
at typ, and are recorded in doc/fine_bench.rst (Results). The sweep of all
256 codes held every step within 0.0047 mean steps of its superposed value,
which supports the short form's eight carries. With the common mode moved
by 40 mV either way, and at the sf and fs MOS corners, every nominal step
stayed within 0.98 to 1.01 mean steps, so the bank's systematic spread is
small beside its mismatch.

What was not run
----------------

Attempt 1's record is the schematic bank, which has no routing. Attempt 2
was run on the bank only at typ, and its stress at fast is a hand figure.
No gradient was simulated, since the kit's mismatch model has none, and
attempt 3's gradient term is computed from the bit map only. The
sensitivity table was made by a script that is not in the project.
