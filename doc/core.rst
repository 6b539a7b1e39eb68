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

The differential capacitance of the pair is (Cgg + Cdd) / 2 + Cgd per
device. Cgs, Cgb and Cdb hang from each node to ground and count half
across OUTP and OUTN, and each device's Cgd bridges the two nodes. The
tables' capacitances include the overlaps and the drain junction.

The banks add the measured capacitance and conductance of each unit in the
state that the code sets, with the dummies off. The all-on code has every
MSB and LSB unit on and FINE at 0. The all-off code has every unit off and
FINE at 255. Each clock buffer and each spiral's outer port hang from one
node to ground and count half. The wiring is a stated differential figure.

The spirals' series resistance is the model's at the design frequency and
the corner's temperature, and the inductor's parallel resistance at f0 is
((w L)^2 + R^2) / R. The tank's Rp adds the banks' conductance, half the
pair's gds and half of each buffer's input conductance.

Oscillator
~~~~~~~~~~

f0 is 1/(2 pi sqrt(L C)) for the two spirals in series. The start-up margin
is gm Rp / 2 for one pair device's gm, and the oscillator starts when it
exceeds 1. The differential peak amplitude of a current-limited pair is
(2 / pi) I Rp, and the swing is twice that peak. The largest device voltage
is the greatest of the joint plus half the peak (a pair drain or an on fine
unit's gate against the grounded bulk), the peak itself (a pair device's
gate against its drain) and VDD. It takes the joint's greatest voltage over
the regulator's loads. L(1 MHz) is Leeson's expression with the
noise factor of the design file and the signal power A^2 / (2 Rp).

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
     - f0 of the all-on code with L 5 % low at most 4.7 GHz, f0 of the
       all-off code with L 5 % high at least 5.1 GHz, each by at least twice
       the rail shift
     - every point

The Q and L spreads stand for a measurement of a comparable spiral, which
puts the model's Q about 20 % high and its L about 5 % high. The rail shift
is that of the tank's stacked rails (``make rail``) at each code's f0.

Placing the tank
----------------

``python3 -m rosctank.core window`` works the coverage margin at typ, slow
and fast for a range of inner diameters of the spiral, with the design
file's width, space and turns, and prints the worst margin less twice the
rail shift. The tank was placed with the joint at 1.0 V and a placeholder
for the clock buffers, when the window ran from 104 to 110 um and was
widest at 107 um, 84 MHz above twice the rail shift, and
``design/tank.yaml`` took 107 um. With the buffers' and the regulator's
measured figures the window runs from 104 to 108 um (1.758 to 1.836 nH for
the pair) and is widest at 106 um (59 MHz). At 107 um it keeps 50 MHz above
twice the rail shift.

Options tried
-------------

Before the track width and the pair were chosen, a scan with the same
equations (on the gm/ID tables of typ, slow, fast and slow_cold) took the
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
of its own, and with it the core draws 1.79 mA at typ and 1.87 mA at worst
at fast_hot_low. The tail stays at 35 copies to leave room for its average
current to rise in oscillation. That leaves 0.626 Vpp at slow with every
unit on and the Q derated, above the specification's 0.6 Vpp but under the
plan's 0.66 Vpp.

No option reached the start-up margin of 2 at slow. With the measured
buffers and joint and 35 copies, the all-on code at slow has an Rp of
292 Ohm with the Q derated and a start-up margin of 1.31. The spirals take
two thirds of its loss, and the on-state loss of the MSB and LSB banks
(0.75 mS), the pair's gds (0.30 mS) and the buffers (0.12 mS) the rest, and
gm is 9.0 mS.

Both misses are listed in ``signoff/pending``, as
``miss:core_swing_slow`` and ``miss:core_startup_slow``, and
``tests/test_core_design.py`` holds every other margin. The tail keeps
72 mV over its Vdsat at slow, where the regulator runs in dropout and the
joint sags to 1.00 V at the tail's 1.68 mA, 112 mV at slow_cold, and 63 mV
at the slow_mos_fast_passives crossing.

Figures
-------

The table is generated by ``python3 -m rosctank.core hand --rst
doc/core_figures.rst`` with the design files of this commit. Start-up,
swing and stress are the worse of the two end codes.

.. include:: core_figures.rst
