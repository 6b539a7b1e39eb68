Core hand equations
===================

The DCO core is an NMOS cross pair on an NMOS tail, with a tank of two
inductor2 spirals in series between OUTP and OUTN. The spirals' joint sits
on the centre tap, which the regulator ``tap_regulator`` holds near 0.95 V.
The hand equations of ``rosctank.core`` size this core before it is
simulated. They read the sizes of ``design/dco_core.yaml``, the tank of
``design/tank.yaml``, the measured unit figures of
``design/unit_figures.yaml``, the regulator's joint of
``design/joint_figures.yaml`` and the gm/ID tables of ``build/gmid``, and
they are worked at every corner and crossing of ``spec.yaml``.

The two generated design files are written from bench runs.
``python3 -m rosctank.core units RUNS`` collects the extracted unit figures
at typ, slow and fast, keyed by the cap_cmim corner.
``python3 -m rosctank.core joints`` collects the joint's DC voltage at each
of the regulator bench's tail loads (1.2, 1.5 and 2.0 mA) from
``build/tap_regulator``, which ``make regulator`` fills.

Equations
---------

Balance point
~~~~~~~~~~~~~

The joint is the regulator's at the core's own current, interpolated
between the bench's loads, so the balance point and the joint are found
together. IBIAS flows into the tail's diode, whose gate voltage is found
from the table with VDS equal to VGS. The tail is a whole number of copies of that
diode. At the balance point the pair's current equals the tail's. The pair's
gate and drain sit at the joint less half the current through one spiral's
DC resistance, and the tail node is found by bisection so that two pair
devices at VGS = VDS carry the current that the tail carries at its own
VDS. The core current is the tail current at that point, not the mirror
ratio. The tail's saturation voltage is taken as 2 ID / gm, and its
headroom is its VDS less that figure.

Tank
~~~~

Each tank node holds the drain of one pair device and the gate of the
other, and the two swing in antiphase. The differential capacitance of the
pair is therefore (Cgg + Cdd + Cgd + Cdg) / 2 of one device. Cdg, the
drain charge's response to the gate, is not taken equal to Cgd, because in
saturation the intrinsic Cgd almost vanishes while the intrinsic Cdg does
not (0.15 and 7.8 fF for the pair's device at typ). The tables'
capacitances include the overlaps and the drain junction, and the tables
are swept on the pair's own device (64 um in 16 fingers), whose fringe and
shared drains a single narrow finger overstates (doc/gmid.rst). An AC drive
of the pair alone at VGS = VDS = 0.55 V and 5 GHz
(``tests/cases/core/pair_ac.spice``) gives 88.8 fF, and the equation 88.0 fF.

The banks add the measured capacitance and conductance of each unit in the
state that the code sets, with the dummies off. The all-on code has every
MSB and LSB unit on and FINE at 0. The all-off code has every unit off and
FINE at 255. Each clock buffer and each spiral's outer port hang from one
node to ground and count half.

The wiring is every drawn cell's own. ``python3 -m rosctank.drawn`` reads
signoff's extracted netlists of the banks, the fine bank and the gm cell and
the tank's own extraction, and writes ``design/drawn_figures.yaml``. For
each cell it sums the parasitic capacitance across P and N and from each of
them to every other net, which is an AC ground for the differential mode.
The tank's common mode is held at the centre tap, so a capacitance from one
node to ground counts a quarter across P and N. A bank keeps only what it
adds to its units, whose own figures are measured, so 32 (or 256) times the
extracted unit's sum is taken from the bank's. A shunt resistor in an
extraction would add a conductance, and the C-only extractions hold none.

.. list-table:: Drawn cells' differential wiring (python3 -m rosctank.drawn)
   :header-rows: 1

   * - Cell
     - Across P and N (fF)
     - P and N to ground (fF)
     - Differential (fF)
   * - tank
     - 16.0
     - 11.0 and 18.0
     - 23.2
   * - msb_bank, over 32 units
     - 60.3
     - 44.4 and 73.1
     - 89.6
   * - lsb_bank, over 32 units
     - 46.8
     - 42.9 and 52.9
     - 70.8
   * - fine_bank, over 256 units
     - 15.5
     - 22.0 and 35.0
     - 29.7
   * - gm_cell
     - 6.5
     - 16.0 and 15.9
     - 14.4

The sum is 227.8 fF. The MSB and LSB banks' figures agree with the bank
bench's driven comparison of each extracted bank with 32 extracted units,
89.0 and 70.3 fF (doc/banks_report.rst), within 0.8 %. The gm bench puts the
extracted gm cell 19.5 fF over its schematic (doc/gm_cell.rst). That figure
also holds the drawn devices' junctions, which the pair's tables already
charge, so the netlist's 14.4 fF is the one taken.

Rails and line
~~~~~~~~~~~~~~

The tank's stacked rails (10 um of TopMetal2 over TopMetal1 along
114.57 um) and the line that continues them to the gm cell are in series
with the capacitors. The rails carry the whole tank current, so their loop
inductance (36.93 pH, ``make rail``) adds to the spirals' at both codes, and
their AC resistance R adds R w^2 C^2 across the tank. Along the line the
capacitance hangs where its cells join, so the line adds its effective
inductance, the integral of L' (C_beyond / C)^2, and the conductance of
the integral of R' w^2 C_beyond^2. C_beyond at a point is what lies beyond
it from the spirals, the units of a bank spread along its section and the
fine bank and the pair at the end of theirs. ``rosctank.line`` gives L', R'
with the skin effect at f0 and the corner's temperature, and C' of the
pair of strips (doc/line.rst). The ``line`` entry of ``design/dco_core.yaml``
gives the arrangement, the width and the sections in order from the
spirals, and says whether the drawn cells already hold the line's
capacitance. In this commit the line is the 10 um stacked rails of the MSB
and LSB banks (341.48 and 247.48 um), then 10 um links to the fine bank and
the gm cell, which stand for a core that is not drawn yet. Its capacitance
lies in the banks' extractions.

The spirals' series resistance is the model's at the design frequency and
the corner's temperature, and the inductor's parallel resistance at f0 is
((w L)^2 + R^2) / R. The tank's Rp adds the banks' conductance, half the
pair's gds and half of each buffer's input conductance. An on MSB, LSB or
fine unit loses through the series resistance of its switch or channel, so
its conductance, measured at the unit benches' 4.9 GHz, is scaled by the
square of f0 over 4.9 GHz. An off unit's loss is that of its blocking
resistors and is taken as measured. On the schematic the driven method put
the MSB bank's loss within 2 % of this rule at both end codes.

Oscillator
~~~~~~~~~~

f0 is 1/(2 pi sqrt(L C)) for the two spirals in series. The start-up margin
is gm Rp / 2 for one pair device's gm at the balance point, and the
oscillator starts when it exceeds 1.

The amplitude comes from the pair's large-signal response. The drains are
driven by a differential sine of peak A about the balance point's drain
voltage. At each of 32 phases of a quarter cycle the tail node is found
from the tables, by bisection, where the two pair devices together carry
the tail's current at its own VDS, with the device whose gate is high in
saturation or triode as its drain dictates. The fundamental of
(I_on - I_off) / 2 over the cycle is the pair's differential current at A.
The peak A is where that current equals A / Rp, with Rp here without the
pair's gds, since the tail holds the pair's total current once it
switches. The swing is twice A. A fully switched pair with a fixed tail
current gives back (2 / pi) I Rp. The response holds two effects that the
first cut's (2 / pi) I Rp left out. The tail's current rises in the swing,
by 1 to 5 % over the points, because the tail node follows the high gate
and the tail's VDS grows. At the smallest swings, at slow with every unit
on, the pair does not switch fully, and the peak lies 5 to 7 % under
(2 / pi) I Rp of the risen current. Leaving the pair's gds out of Rp raises
it by 13 to 27 %, which is most of the change from the first cut. The
tables hold the devices with their bulk on their source, while the pair's
source sits 0.3 to 0.5 V above VSS, so the pair's threshold is taken about
35 mV low (``.op`` of the schematic at typ).

The largest device voltage is the greatest of the joint plus half the peak
(a pair drain or an on fine unit's gate against the grounded bulk), the
peak itself (a pair device's gate against its drain) and VDD. It takes the
joint's greatest voltage over the regulator's loads. L(1 MHz) is Leeson's
expression with the noise factor of the design file and the signal power
A^2 / (2 Rp), with Rp without the pair's gds. A tank whose start-up margin
does not reach 1 has no swing, and its L(1 MHz) is printed as infinite.

Schematic basis
~~~~~~~~~~~~~~~

The design basis charges the tank with the extracted units, the drawn
cells' wiring, the rails and the line. The osc and load benches run the
schematic, so their comparison with the hand equations takes the
schematic's unit figures, no wiring, and neither the rails nor the line.
``signoff sim signoff/dco.toml msb_unit lsb_unit fine_unit --schematic``
runs the unit benches on the schematic units, ``python3 -m rosctank.core
units RUNS --out build/unit_figures_schematic.yaml`` collects them, and
``python3 -m rosctank.core hand --units build/unit_figures_schematic.yaml
--wiring-ff 0`` works the equations on that basis. ``results_of`` takes the
same two settings. doc/osc_bench.rst (Against the hand equations) gives the
comparison, which holds f0 within 2.3 %, the balance point's current within
1.7 %, the start-up margin within 7.3 % and the swing within 13.4 %.

Margins
-------

The equations hold these margins, and the command names each one that is
missed.

.. list-table:: Margins of the hand equations
   :header-rows: 1

   * - Figure
     - Margin
     - Where
   * - core current from VDD, the tail's and the regulator's own
     - at most the specification's 2.0 mA
     - every point
   * - tail headroom
     - at least 50 mV over Vdsat
     - slow and slow_cold
   * - swing
     - at least 0.6 Vpp
     - every point, worse code
   * - swing with the inductor's Q 20 % low
     - at least 0.66 Vpp
     - slow and slow_cold, worse code
   * - start-up margin with the inductor's Q 20 % low
     - at least 2
     - slow and slow_cold, worse code
   * - largest device voltage
     - at least 80 mV below 1.65 V
     - every point, worse code
   * - coverage
     - f0 of the all-on code with L 5 % low and the line's inductance 30 %
       low at most 4.7 GHz, f0 of the all-off code with both high at least
       5.1 GHz, each by at least 50 MHz
     - every point

The Q and L spreads stand for a measurement of a comparable spiral, which
puts the model's Q about 20 % high and its L about 5 % high. The line's
30 % stands for what its closed-form inductance leaves out. The tank's
rails count in full at both ends.

Placing the tank
----------------

``python3 -m rosctank.core window`` works the coverage margin at typ, slow
and fast for a range of inner diameters of the spiral, with the design
file's width, space and turns, and prints the worst margin less the 50 MHz
that each end needs. With the drawn cells and the line of this commit,
``python3 -m rosctank.core window --from-um 92 --to-um 140 --step-um 8``
finds no diameter: the worst margin is -413 MHz at 92 um, the smallest
spiral that the PCell draws with a 10 um track and two turns, and falls as
the spiral grows. The paragraphs below were worked with 30 fF of stated
wiring, when the rule was twice the rail shift. The tank was placed with the joint at 1.0 V and a placeholder
for the clock buffers, when the window ran from 104 to 110 um and was
widest at 107 um, 84 MHz above twice the rail shift, and
``design/tank.yaml`` took 107 um. With the buffers' and the regulator's
measured figures the window runs from 104 to 108 um (1.758 to 1.836 nH for
the pair) and is widest at 106 um (59 MHz). At 107 um it kept 50 MHz above
twice the rail shift.

Those windows were worked with the first cut's pair capacitance. With the
pair's capacitance corrected (Tank above), the tank holds about 31 fF less
and the window moves to larger spirals. ``python3 -m rosctank.core window
--from-um 92 --to-um 116 --step-um 2`` puts it between 108 and 116 um
(1.836 to 1.992 nH for the pair), widest at 112 um with 98 MHz above twice
the rail shift, and 107 um now lacks 15 MHz. Over all seven points
(``--points`` with the four crossings) the window runs from 110 to 113 um,
widest at 112 um (48 MHz), and 107 um lacks 46 MHz. The low side fails,
where every unit is on and L is 5 % low, at fast and at the fast_hot_low
and slow_mos_fast_passives crossings. The tank stays at 107 um in this
commit, and the miss is listed (Misses below).

Options tried
-------------

Before the track width and the pair were chosen, a scan with the first
cut's equations (the single-finger tables and (2 / pi) I Rp with the pair's
gds in Rp) (on the gm/ID tables of typ, slow, fast and slow_cold) took the
best diameter of each option and worked the margins at slow and slow_cold.
It held the joint at 1.0 V and charged each buffer with 10 fF and 5 uS, the
placeholders of that time.
Start-up and swing are those of the all-on code with the inductor's Q 20 %
low. The scan's script was a one-off and is not kept in the repository.

.. list-table:: Options at their best diameter
   :header-rows: 1

   * - Track (um)
     - Pair (um)
     - Tail copies
     - Coverage less twice the rail shift (MHz)
     - Start-up at slow
     - Swing at slow (Vpp)
     - Tail headroom at slow (mV)
   * - 6
     - 96
     - 30
     - 43
     - 0.99
     - 0.399
     - 114
   * - 6
     - 96
     - 38
     - 45
     - 1.15
     - 0.497
     - 96
   * - 6
     - 128
     - 38
     - 1
     - 1.17
     - 0.464
     - 117
   * - 8
     - 96
     - 38
     - 42
     - 1.35
     - 0.582
     - 96
   * - 10
     - 48
     - 38
     - 112
     - 1.35
     - 0.726
     - 36
   * - 10
     - 64
     - 38
     - 86
     - 1.43
     - 0.700
     - 63
   * - 10
     - 96
     - 38
     - 43
     - 1.50
     - 0.651
     - 96
   * - 12
     - 64
     - 38
     - 87
     - 1.56
     - 0.762
     - 63
   * - 12
     - 80
     - 38
     - -55
     - 1.62
     - 0.741
     - 82

A pair length of 0.2 um, tried on the 6 um track with pairs of 64 to
160 um, lowered the start-up margin at every width, because its capacitance
narrows the window more than its lower gds helps. A wider
track raises the model's Q, and the model holds no substrate loss, so the
chosen 10 um track stops short of the widest tried. The 64 um pair with 38
copies keeps the swing at slow above 0.66 Vpp, the most coverage margin
after the 48 um pair, whose tail headroom at slow falls under 50 mV, and
the tail current under 2.0 mA at every corner.

Once the regulator's own current, then 0.22 to 0.24 mA, was charged to the
core's current, 38 copies drew 2.05 mA from VDD at typ by hand. The tail
therefore went to 35 copies. The regulator has since been cut to 0.11 mA
of its own, and with it the core draws 1.78 mA at typ and 1.86 mA at worst
at fast_hot_low. The tail stays at 35 copies to leave room for its average
current to rise in oscillation, which the large-signal response now puts
at 1 to 5 %.

Misses
------

The design was sized with the first cut's equations, and this commit
corrects the equations without resizing it. The corrected equations move
its margins as follows.

.. list-table:: Margins of the design by the first cut's and the corrected equations
   :header-rows: 1

   * - Margin
     - First cut
     - Corrected
     - Wider buffers
     - Plan
   * - start-up at slow, every unit on, Q 20 % low
     - 1.31
     - 1.42
     - 1.39
     - at least 2
   * - swing at slow, every unit on, Q 20 % low
     - 0.626 Vpp
     - 0.674 Vpp
     - 0.654 Vpp
     - at least 0.66 Vpp
   * - largest device voltage at fast
     - 1.32 V
     - 1.32 V
     - 1.32 V
     - at most 1.57 V
   * - low coverage margin at fast, less twice the rail shift
     - 85 MHz
     - -15 MHz
     - -5 MHz
     - at least 0
   * - low coverage margin at fast_hot_low, less twice the rail shift
     - 75 MHz
     - -31 MHz
     - -20 MHz
     - at least 0
   * - low coverage margin at slow_mos_fast_passives, less twice the rail shift
     - 64 MHz
     - -46 MHz
     - -35 MHz
     - at least 0

No option reached the start-up margin of 2 at slow. With 35 copies the
all-on code at slow has an Rp of 318 Ohm with the Q derated and a start-up
margin of 1.42. The spirals take two thirds of its loss (2.14 mS), and the
on-state loss of the banks at f0 (0.56 mS), the pair's gds (0.30 mS) and
the buffers and off units (0.13 mS) the rest, and gm is 8.9 mS. The swing
there, 0.674 Vpp, met the plan's 0.66 Vpp.

The clock buffers were then widened so that the drawn cell still toggles at
slow with its wiring (doc/clock_buffer.rst), which raised each buffer's
input to 21.9 fF and 336 uS at worst. The added 49 uS across the tank took
the start-up margin at slow to 1.39 and the swing to 0.654 Vpp, under the
plan's 0.66 Vpp but over the specification's 0.6 Vpp, which
``miss:core_swing_slow`` lists. The added capacitance moved the all-on
code down by about 10 MHz, which narrowed the low coverage miss. The
column Wider buffers is ``python3 -m rosctank.core hand`` with the
buffers of this commit and 30 fF of stated wiring, before the drawn cells'
figures and the line were read. The stress by hand is set by VDD at fast on both
codes. The osc bench measured 1.567 V there on an NMOS of the CKP buffer,
which the hand equations do not hold (doc/osc_bench.rst).

The corrected pair capacitance raised f0 of the all-on code by 2 %, and
the low side of the band then lacked twice the rail shift, the rule of that
time, at fast and at two crossings (Placing the tank).

With every drawn cell's extraction, the tank's rails and the line through
the banks (Drawn cells and Rails and line above), the design misses far
more. The drawn cells add 228 fF where 30 fF was stated, and the rails and
the line add 95 to 115 pH in series with the spirals, so the all-off code
falls to 4.47 to 4.55 GHz over the seven points. The 589 um of stacked
rails through the banks and the tank's own rails put 0.80 mS across the
tank at slow with every unit on, which takes the swing under the
specification's 0.6 Vpp there.

.. list-table:: Margins of the design on the drawn basis (python3 -m rosctank.core hand)
   :header-rows: 1

   * - Margin
     - Drawn basis
     - Plan
   * - start-up at slow and slow_cold, every unit on, Q 20 % low
     - 1.04 and 1.80
     - at least 2
   * - swing at slow, every unit on
     - 0.454 Vpp, 0.223 Vpp with Q 20 % low
     - at least 0.6 Vpp, 0.66 Vpp with Q 20 % low
   * - high coverage margin, all-off code, L 5 % and the line 30 % high
     - -760 to -678 MHz
     - at least 50 MHz
   * - low coverage margin, all-on code, L 5 % and the line 30 % low
     - 718 MHz or more
     - at least 50 MHz

``tests/test_core_design.py`` lists the start-up miss as
``miss:core_startup_slow``, the swing miss as ``miss:core_swing_slow`` and
the coverage miss as ``miss:core_coverage_drawn``, and holds every other
margin. The window study that is to widen the window (the MSB unit, the
tank and a short side-by-side line) has not been run. The tail keeps
67 mV over its Vdsat at slow, where the regulator runs in dropout and the
joint sags to 1.00 V at the tail's 1.68 mA, 106 mV at slow_cold, and 58 mV
at the slow_mos_fast_passives crossing.

Window study
------------

``python3 -m rosctank.study -j 4`` scans, by the hand equations on the
drawn basis, the floorplan, the MSB unit and the tank together, and writes
the tables below. For each combination it finds the spirals' diameter at
which the low and the high coverage margins meet, which is the best worst
margin over the seven points, and then works the swing and the start-up
margin at slow and slow_cold at that diameter.

.. list-table:: What the study scans
   :header-rows: 1

   * - Choice
     - Values
   * - floorplan
     - the drawn one, and the banks folded into 2, 3 or 4 rows on each side
       of a side-by-side TopMetal2 pair of 10 um at a 2 um gap or 30 um at
       a 3 um gap (both near 60 Ohm, doc/line.rst)
   * - MSB unit
     - the committed unit and the four trial units of the units report
       (MSB unit sizes for the window study), each measured on its
       extraction
   * - tank
     - one or two turns of 10, 14 or 18 um track at the design file's
       space, any diameter from the PCell's smallest to 500 um

A folded bank runs 1/rows of its drawn length along the line, followed by
10 um links to the fine bank and the gm cell. Its drawn excess over its
units keeps the plates, pads and crossings and loses the stacked rails'
own capacitance (0.20 fF/um), and the folded line adds its own (0.14 fF/um
for either pair). The tank's own rails and extraction stay as drawn. These
are estimates of cells not drawn yet, and the next issue draws them.

.. include:: core_study.rst

The widest coverage comes with the 6 um switch (up to 122 MHz over the
50 MHz that each end needs), but only with swings at slow far under the
specification's 0.6 Vpp. The switch's on-state loss at f0 costs more swing
than the capacitance it saves buys back. Ranked by coverage first and then
by swing and start-up at slow, the kept point is the committed MSB unit
with the banks folded into 4 rows on each side of the 30/3 um pair
(167 um of line) and one-turn spirals of 18 um track near 301 um
(1.50 nH for the pair). It holds 21 MHz over the 50 MHz margin at every
point, a swing at slow of 0.713 Vpp, 0.575 Vpp with Q 20 % low, and a
start-up margin of 1.30 with Q 20 % low.

The swing with Q derated misses the plan's 0.66 Vpp by 85 mV and the
start-up margin misses the plan's 2 by 0.70, so swing and start-up at slow
bind once coverage holds. The line's and the rails' loss and the MSB
switch's on-state loss set them, so a lower-loss MSB unit (a wider switch
with a smaller off-state capacitance per um, or a cap_cmim that lets the
switch grow) and the tank's own rails (a side-by-side feed of lower
resistance) are the changes that would lift them. The kept point is not
written into the design files in this commit. ``miss:core_coverage_drawn``,
``miss:core_swing_slow`` and ``miss:core_startup_slow`` stay until it is.

Figures
-------

The table is generated by ``python3 -m rosctank.core hand --rst
doc/core_figures.rst`` with the design files of this commit. Start-up,
swing and stress are the worse of the two end codes.

.. include:: core_figures.rst
