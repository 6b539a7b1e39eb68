Centre-tap regulator
====================

``tap_regulator`` holds the joint of the tank's two inductor2 spirals (the
centre tap, net TAP of the core) near 0.95 V, so that the tank's common mode
does not follow VDD. It is the regulator of the architecture's First-cut
budget and of the fourth round of the design review (cases D10 to D12). The
sizes and the reason for each are in ``design/tap_regulator.yaml``, the
schematic template is ``templates/tap_regulator.spice.j2``, and
``python3 -m rosctank.regulator`` writes ``build/schematic/tap_regulator.spice``.
``layout/tap_regulator.py`` draws the layout from the same design file
(Layout).

The design
----------

A pass sg13_lv_pmos from VDD drives the joint. An error amplifier compares
two nodes. One is the gate of a diode-connected NMOS, the replica, which a
copy of IBIAS feeds from VDD. The other is the joint less the drop of an rppd
that carries a second copy of IBIAS to VSS. The loop therefore holds the
joint at the replica's gate voltage plus that drop. This is the stack of
review case D10, an rppd drop on a replica of the tail's diode, with the
drop moved from above the replica to below the joint. The replica's node is
then about 0.24 V below the joint, which leaves the PMOS current source that
feeds it 0.26 V at slow, where the joint itself comes within 0.1 V of the
1.08 V supply.

Both copies of IBIAS are NMOS stacks with their gates on NBIAS, the gate
and drain of the core's tail-mirror diode (2 by 0.5 um at 50 uA). Each
stack is four 4 by 0.5 um devices in series, which has half the diode's
W/L and so carries half of IBIAS, 25 uA by hand and 26 uA in the runs. A
single half-width copy would carry the same current with a sixteenth of the
gate area, and the flicker noise power that the copies put on the joint
falls as their gate area grows. One stack feeds the replica
through a unit PMOS mirror, and the other sinks the sense current. The
replica is two 1.5 by 1 um devices of the tail's type in series, the W/L of
a 0.75 by 1 um device, so that it runs at three times the tail diode's
current density. Its gate voltage follows the NMOS threshold over process,
and at this density it rises with temperature, by 99 mV from -40 C to
125 C at ss in the runs below (ss_typ_m40 and ss_typ_125). At the tail
diode's own density the gate voltage stays flat over temperature, and the
joint could not then sit high at slow and low at the slow and cold crossing
(Options tried). The sense drop is 0.224 V by hand at typ, about a quarter
of the joint, and it is the only part that spreads with the rppd corner.

The amplifier is an NMOS pair with diode loads, on a 20 uA tail, whose
currents are mirrored to the pass gate at unit ratio, directly from the
sense side and through an NMOS mirror from the reference side. Its output
swings to within about 0.1 V of VSS, which is the floor that the pass
device is sized with. A 0.23 pF cap_cmim from the pass gate to the joint
compensates the loop, with its dominant pole at the pass gate. The output
mirrors stay at unit ratio and the PMOS mirrors at 0.5 um, because the mirror
poles at these currents leave no room for more gate capacitance (Options
tried). The NMOS output mirror alone is 1 um long. With 0.20 pF that cost
3.5 degrees of phase margin at fast and saved 1.8 nV/rtHz of noise at typ
(trials short_output_mirrors and compensation_0p20pf), and the 0.23 pF
capacitor gives the phase margin back.

EN switches the pass device and the amplifier, not the core's tail. With EN low a
PMOS pulls the pass gate to VDD and the amplifier's tail gate is held at
VSS, while the reference branch stays biased and NBIAS is left alone, so the
core's tail filter stays charged. When EN rises the joint has been
discharged by the tail and the amplifier is saturated. The amplifier's
output current of 10 uA into the compensation capacitor then bounds the
joint's rise to about 43 mV/ns, whatever the pass device could conduct.
This slew limit is the clamp of review case D12. It was 37 mV/ns (50 uA over
1.35 pF) before the regulator's current was lowered. The joint comes up
over about 30 ns at typ with at most 12 mV of overshoot. At the slow and
cold crossing the pass gate must first fall about 0.6 V before the pass
device conducts, and the pass device's own gate capacitance slows that
fall, which is the longer part of the 72 ns there. A ramped
reference was tried first and rejected (Options tried).

About 1.5 pF of cap_cmim decouples the joint, which leaves about 10 mV of
ripple from the tank's common-mode current at twice f0.

.. list-table:: Devices
   :header-rows: 1

   * - Function
     - Devices
     - Size
     - Current at typ
   * - copy of IBIAS for the replica
     - ``reference_sink``
     - four of 4 / 0.5 um in series
     - 26 uA
   * - PMOS mirror into the replica
     - ``reference_diode_p``, ``reference_source``
     - 64 / 4 um, 8 fingers
     - 26 uA each
   * - replica diode
     - ``replica``
     - two of 1.5 / 1 um in series
     - 26 uA
   * - sense drop
     - ``sense_resistor`` (rppd), ``sense_sink``
     - 0.5 by 17.14 um, 8.95 kOhm by hand; four of 4 / 0.5 um in series
     - 26 uA
   * - amplifier tail and its EN switches
     - ``tail``, ``bias_pass``, ``bias_clear``
     - 0.8 / 0.5 um
     - 20 uA
   * - input pair and diode loads
     - ``input_sense``, ``input_reference``, ``load_sense``, ``load_reference``
     - 4 / 0.5 um, 2 / 0.5 um
     - 10 uA a side
   * - output mirrors
     - ``output_source``, ``turn_source``, ``turn_diode``, ``output_sink``
     - 2 / 0.5, 2 / 0.5, 2 / 1, 2 / 1 um
     - 10 uA at the gate
   * - gate pull-up and ENB inverter
     - ``gate_off``, ``enable_p``, ``enable_n``
     - 1 / 0.13, 0.5 / 0.13, 0.3 / 0.13 um
     -
   * - pass device
     - ``pass``
     - 80 / 0.13 um, 20 fingers
     - the load and 26 uA of sense current
   * - compensation
     - ``compensation`` (cap_cmim)
     - 12.5 by 12.5 um, 0.23 pF
     -
   * - decoupling
     - ``decoupling`` (cap_cmim)
     - 31.6 by 31.6 um, 1.50 pF
     -

Every element is a kit device (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim)
and none carries m=. A stack is written as that many devices in series, named
by their place from the top (``XSENSE_SINK0`` to ``XSENSE_SINK3``), with the
``stack`` entry of the design file. The regulator draws 114 uA of its own
at typ and 110 to 118 uA over the 37 points, 51 to 54 uA of it
with EN low. It drew 217 to 245 uA before (Options tried).

Ports
-----

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - the core supply and ground
   * - EN
     - input
     - high to regulate, low to turn the pass device off
   * - NBIAS
     - input
     - gate and drain of the core's tail-mirror diode; only gates hang on it
   * - TAP
     - output
     - the pass device's drain and the decoupling, wired to the spirals' joint
   * - SENSE
     - input
     - the feedback input, wired to the spirals' joint beside TAP

SENSE is a port of its own so that the bench can open the loop between the
pass side and the sense side on any netlist, the extracted one included. In
the core TAP and SENSE both land on the joint, SENSE at the joint itself.

Target and windows
------------------

The target is 0.95 V at typ. The joint has one bound from below, the tail's
headroom at ss and 125 C, and one from above, device stress at ss and
-40 C. The architecture's probe kept 99 mV of tail headroom at slow with the
joint at 0.98 V, so 50 mV needs at least 0.93 V there. Review case D11 gives
1.532 V of stress at the slow and cold crossing with the joint at 0.98 V and
1.621 V at 1.060 V, so 80 mV of margin under 1.65 V needs at most 1.014 V
there. The replica puts the joint 1.048 to 1.092 V at ss and 125 C under
1.2 V, about 0.1 V above typ, so that slow runs in dropout above 0.93 V,
and only 30 mV above typ at the slow and cold crossing. At 0.95 V at typ
that crossing keeps 33 mV from the stress bound. The architecture's probe
showed the tail's headroom at the slow and cold crossing with the joint at
0.98 V, and the joint there is now 0.98 V as well, but the osc bench must
show the tail's headroom there again with the regulator in place.

Review case D10 states its window for a reference of IBIAS through an rppd,
as a typical reference of at least 1.009 V and at most 0.976 V. Read as
bounds on the joint at the two extreme pairings, that is at least 1.0 V at
ss, res_bcs and 125 C and at most 0.98 V at ff, res_wcs and -40 C, which is
how this task states it. Read with D10's own spread of 0.892 and 1.122, it
is at least 0.900 V and at most 1.095 V there. The windows below hold the
tighter reading. Each window's points and bound are in the ``windows``
entry of the design file.

.. list-table:: Windows of the joint
   :header-rows: 1

   * - Window
     - Points
     - Bound
     - Source
   * - tail_slow
     - ss at 125 C: slow, slow_mos_fast_passives and the three RES pairings
     - least joint at least 0.93 V
     - architecture, First-cut budget (99 mV of headroom at 0.98 V)
   * - stress_slow_cold
     - ss at -40 C: slow_cold and the three RES pairings
     - greatest joint at most 1.014 V
     - review D11, between its two stress figures
   * - stress_fast
     - ff at -40 C: fast, fast_mos_slow_passives and the three RES pairings
     - greatest joint at most 1.07 V
     - architecture, 1.48 V of stress at fast with the joint at 0.98 V
   * - review_tail
     - ss_bcs_125
     - least joint at least 1.0 V
     - review D10 as the task states it
   * - review_stress
     - ff_wcs_m40
     - greatest joint at most 0.98 V
     - review D10 as the task states it

Bench
-----

``python3 -m rosctank.regulatorbench`` runs the regulator with the core's
tail diode (2 by 0.5 um) fed by an ideal 50 uA source on NBIAS, and a load on
TAP. The load sinks the tail's DC current through a tanh of the joint's
voltage over 0.1 V, so that with EN low the tail discharges the joint to VSS
and stops, as the core does. It runs at 1.2, 1.5 and 2.0 mA. For the ripple
a sine of 1 mA peak at 9.8 GHz, twice the 4.9 GHz centre, is added as the
tank's common-mode current. Each deck is written from
``templates/bench_regulator.j2`` and run by ngspice with one thread. Under
signoff the bench reads SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and the
corner's RES, CAP and TEMP. Outside signoff ``--corner NAME`` runs it at a
corner or crossing of spec.yaml or at a pairing ``MOS_RES_TEMP`` such as
``ss_bcs_125`` or ``ff_wcs_m40``, in ``build/tap_regulator/NAME``. A pairing
takes VDD 1.2 V and the CAP corner equal to the RES corner. ``--trial FILE``
and ``--set DEVICE.KEY=VALUE`` change sizes for a trial. The bench exits 2 on
a missing or garbled input, 3 on a failed ngspice run, and 1 when a limit
below is missed.

.. list-table:: Figures of the bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``vtap_1p2ma_v``, ``vtap_1p5ma_v``, ``vtap_2p0ma_v``, ``vtap_v``
     - the joint's DC voltage at each load, ``vtap_v`` at 1.5 mA
   * - ``vtap_min_v``, ``vtap_max_v``
     - the least and greatest joint over the loads
   * - ``dropout_v``
     - VDD less the joint at 2.0 mA
   * - ``in_dropout``
     - 1 where the loop gain at DC at 2.0 mA is below 20 dB, where the
       amplifier no longer holds the joint to its reference
   * - ``vgate_v``, ``vreplica_v``
     - the pass gate at 2.0 mA and the replica's gate at 1.5 mA
   * - ``loop_gain_db``, ``phase_margin_deg``, ``unity_gain_mhz``
     - the least loop gain at DC, the least phase margin and the highest
       unity-gain frequency over the loads where the loop gain exceeds 0 dB
   * - ``loop_open_loads``
     - the number of loads at which the loop gain stays below 0 dB
   * - ``ripple_mv``, ``ripple_hand_mv``
     - peak of the joint's 9.8 GHz component, the worst over the loads, and
       1 mA over the decoupling's reactance by hand
   * - ``overshoot_mv``, ``settle_ns``
     - after EN rises from the EN-low state, the joint's peak above its final
       value and the time until it stays within 10 mV of it, the worst over
       the loads
   * - ``noise_1mhz_nv``, ``noise_bias_1mhz_nv``
     - the output noise density at TAP at 1 MHz by ``.noise``, and the part
       that comes from the tail diode on NBIAS, the worst over the loads
   * - ``idd_reg_ua``, ``idd_off_ua``
     - the regulator's own current (VDD current less the load's), the worst
       over the loads, and the VDD current with EN low
   * - ``vtap_hand_v``, ``hand_error_mv``, ``hand_held``
     - the joint by hand at 1.5 mA and the joint less it; ``hand_held`` is 0
       in dropout at 1.5 mA, where the hand value does not apply

The loop gain is taken by Middlebrook's double injection. A voltage source
between TAP and SENSE and a current source into SENSE inject in turn in two
AC analyses, and ``rosctank.regulatorbench.middlebrook`` combines the voltage
ratio and the current ratio into the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2).
The method includes the loading of the sense side on the pass side, which a
voltage injection alone leaves out. The phase margin is 180 degrees plus the
phase at each downward crossing of 0 dB, the least over the crossings. The
test ``test_middlebrook_probe_against_the_toy_loop`` runs a deck of ideal
elements whose loop gain is known in closed form (``tests/cases/regulator``)
and finds it to within 1e-5, where the voltage injection alone reads twice
the gain.

The bench fails a run whose joint in regulation lies more than 40 mV from
its hand value, whose phase margin is below 45 degrees, or whose ripple lies
outside 0.7 to 1.2 times its hand value. The joint by hand is the replica's
gate voltage from the run plus the sense current times the sense resistor
from the kit's sheet resistance, end resistance and width bias, with
170 ppm/K. The sense current by hand is IBIAS scaled by the sense stack,
its device width over the diode's 2 um and over the number in series,
25 uA. A factor of 2 in the sense current or resistance moves the joint by
110 mV or more.

Results
-------

The results below are from the schematic. The extracted netlist is
compared with it at typ, slow and fast under Layout. They were made by

.. code-block:: text

   python3 -m rosctank.regulatorreport --run --trials -j 2

which runs the bench at the three corners, the four crossings and the
thirty pairings, and the trials of ``design/trials`` at their points, and
writes ``doc/tap_regulator_figures.rst``, whose tables follow. All windows
are met and no run of the design file reported a problem.

.. list-table:: Worst figures over the 37 points
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - joint over the loads (V)
     - 0.843 at ff_bcs_m40
     - 1.094 at ss_wcs_125
   * - phase margin (deg)
     - 62.9 at fast
     - 88.9 at ss_wcs_125
   * - unity-gain frequency (MHz)
     - 14.4 at ss_wcs_125
     - 95.1 at fast
   * - ripple (mV)
     - 9.22 at slow
     - 11.40 at ff_bcs_125
   * - overshoot after EN (mV)
     - 0.0 at slow
     - 11.6 at fast
   * - settling after EN (ns)
     - 22.9 at fast
     - 71.7 at slow_cold
   * - noise at 1 MHz (nV/rtHz)
     - 16.9 at slow
     - 96.6 at fs_wcs_125
   * - own current (uA)
     - 110 at slow_cold
     - 118 at ff_wcs_125
   * - own current with EN low (uA)
     - 51 at slow_mos_fast_passives
     - 54 at fast
   * - joint less its hand value in regulation (mV)
     - 9.9 at slow_cold
     - 19.8 at fast_mos_slow_passives

At slow (ss, 1.08 V, 125 C) the regulator is in dropout at every load. The
joint is 1.023, 1.010 and 0.988 V at 1.2, 1.5 and 2.0 mA, VDD less the joint
is 0.092 V at 2.0 mA, and the pass gate sits at 0.083 V, the amplifier's
floor there. The loop gain stays below 0 dB at every load at slow and
slow_mos_fast_passives, so those two have no phase margin. At the slow and
cold crossing the loop still holds the joint at 0.978 to 0.983 V, with
17.1 dB of loop gain at 2.0 mA, under the bench's 20 dB, so the bench counts
that crossing as in dropout, as it does ss_wcs_125 at 15.9 dB. Both keep a
phase margin above 85 degrees.

The settling after EN is 30 ns at typ and at most 55 ns at every point but
the slow and cold crossing, where it is 72 ns. There the pass gate must
fall from VDD to 0.15 V at the amplifier's slew rate into its own gate
capacitance and the compensation capacitor, and the joint does not start to
rise until about 25 ns after EN. The oscillator's start-up row allows
100 ns in all.

.. include:: tap_regulator_figures.rst

Hand values and second methods
------------------------------

.. list-table:: Figures against a hand value or a second method at typ
   :header-rows: 1

   * - Figure
     - Bench
     - Hand or second method
     - Basis
   * - joint at 1.5 mA
     - 0.951 V
     - 0.938 V
     - replica at 0.714 V plus 25 uA times 8.95 kOhm. The stacks carry
       26.2 uA in the run (half the 52.5 uA that the reference branch draws
       with EN low), 5 % over the hand value, which accounts for 11 mV of the
       14 mV between them. The bench holds it within 40 mV.
   * - ripple at 9.8 GHz
     - 10.31 mV
     - 10.84 mV
     - 1 mA over 1.50 pF at 9.8 GHz. The pass drain and the compensation
       capacitor add capacitance at the joint.
   * - settling after EN
     - 30.1 ns
     - 22 ns
     - 0.95 V at the slew limit of 10 uA over 0.23 pF. The difference is the
       pass gate's fall from VDD before the pass device conducts.
   * - own current
     - 114 uA
     - 111 uA
     - 2 times 25 uA in the reference branch, 25 uA of sense current, and
       20, 10 and 10 uA in the amplifier's tail, output and turn branches.
       The stacks' extra 5 % is the difference.
   * - phase margin, unity gain, loop gain
     - 71.01 deg, 56.91 MHz, 40.77 dB
     - 71.01 deg, 56.98 MHz, 40.80 dB
     - the loop opened by 1 H and 1 F at SENSE with a voltage injection,
       at commit 9715ba0 (``python3 -m rosctank.regulatorbench --corner typ``),
       against Middlebrook's method on the same sizes (``--trial
       design/trials/narrow_reference_mirror.yaml --set
       sense_resistor.l_um=8.4`` at that commit). This checks the method on
       the earlier sizes, not the present ones.

Noise
-----

The joint's noise at 1 MHz is 78.3 nV/rtHz at typ, of which 50.5 nV/rtHz
comes from the tail diode on NBIAS through the two copies of IBIAS, and
59.7 nV/rtHz from the regulator itself. A breakdown by device of the same
``.noise`` at typ (the bench's noise deck at 1.5 mA with ``print all``) puts
the PMOS reference mirror first, at 21 nV/rtHz for each device, mostly its
channel's thermal noise, then the amplifier's PMOS mirrors at 16 to
19 nV/rtHz each, mostly flicker noise, the input pair at 14 nV/rtHz each and
the sense resistor at 12 nV/rtHz. The NMOS output mirror and the replica's
devices give 10 to 12 nV/rtHz each. Each copy of IBIAS gives 16 nV/rtHz,
7 to 9 nV/rtHz from each device of its stack. Before the current was
lowered the same breakdown put the two copies first, single 2 by 0.5 um
devices at 50 uA, at 25 nV/rtHz each. Over the points the noise ranges
from 16.9 nV/rtHz at slow, in dropout, to 96.6 nV/rtHz at fs_wcs_125. The
noise reaches the phase noise through the frequency's sensitivity to the
joint, 13 to 61 MHz/V in the architecture's probe, as
L(1 MHz) = 20 log10(Kv vn / 1 MHz) - 3 dB.

.. list-table:: The joint's noise in the phase noise at 1 MHz
   :header-rows: 1

   * - Noise
     - at 13 MHz/V
     - at 61 MHz/V
   * - 78.3 nV/rtHz, typ
     - -122.8 dBc/Hz
     - -109.4 dBc/Hz
   * - 59.7 nV/rtHz, typ without the tail diode's part
     - -125.2 dBc/Hz
     - -111.8 dBc/Hz
   * - 96.6 nV/rtHz, fs_wcs_125
     - -121.0 dBc/Hz
     - -107.6 dBc/Hz

At the high end of Kv the joint's noise is larger than the rest of the
phase-noise budget, whose probe figure is -114.3 dBc/Hz with the tail filter
(review D9), and with it the total at typ would be near -108 dBc/Hz, inside
row 3 and outside the stretch row. The pn bench
must therefore measure df/dV of the joint and give the regulator its own
source from ``noise_1mhz_nv``. Wiring NBIAS to the tail filter's output
instead of the diode would take the tail diode's part out, since only gates
hang on NBIAS. The trials that lower the regulator's own noise further cost
phase margin or current (Options tried).

Options tried
-------------

The options for the lower current come first. Each was run by the command
of Results with its file in ``design/trials``, and its figures stand beside
the design file's at the same points in the last table above. Their own
current is 100 to 116 uA, against 110 to 118 uA for the design file.

.. list-table:: Options tried for the lower current
   :header-rows: 1

   * - Option
     - Figures
     - Outcome
   * - ``halved_copies``: every branch at half its current by half-width
       devices, single copies of IBIAS, the amplifier's mirrors at four on a
       12.5 uA tail, 0.51 pF
     - noise 100.9 nV/rtHz at typ against 78.3; settling 50.5 ns at typ;
       own current 100 uA at typ; phase margin 78.1 deg at fast
     - rejected for the noise. Every source of noise in the reference and
       the amplifier rose by about 1.4, and the copies of IBIAS led.
   * - ``two_stacked_sinks``: copies of IBIAS as two 2 / 0.5 um in series,
       a single 0.75 / 1 um replica
     - noise 84.8 nV/rtHz at typ and 103.0 at fs_wcs_125, against 78.3 and
       96.6; own current 110 uA at typ against 114
     - rejected for the noise, 4 uA of current against 6.5 nV/rtHz.
   * - ``long_replica``: a single 1.5 / 2 um replica, sense resistor 20.1 um
     - replica 0.687 V at typ against 0.714; joint 0.963 V at typ and
       0.992 V at slow_cold; noise 81.8 nV/rtHz at typ
     - rejected. Its gate voltage sits 27 mV below the stack's, and the
       longer sense resistor brings more of the noise from NBIAS.
   * - ``short_output_mirrors``: turn_diode and output_sink at 0.5 um,
       0.20 pF
     - noise 80.1 nV/rtHz at typ; overshoot 15.4 mV and phase margin
       62.8 deg at fast; settling 64.7 ns at slow_cold against 71.7
     - rejected. It settles 7 ns sooner at the slow and cold crossing but
       is 1.8 nV/rtHz noisier at typ and overshoots more.
   * - ``compensation_0p20pf``, ``compensation_0p27pf``
     - phase margin 59.3 and 65.8 deg at fast; overshoot 19.6 and 6.3 mV at
       fast; settling 64.1 and 79.0 ns at slow_cold
     - rejected. 0.20 pF has less than 60 degrees at fast, and 0.27 pF
       settles later still.
   * - ``ratio_2_output``: 15 uA tail, inputs 8 / 0.5 um, output mirrors at
       two, 0.40 pF
     - phase margin 57.6 deg at typ and 44.9 deg at fast; overshoot 47.5 mV
       at fast; noise 74.3 nV/rtHz at typ
     - rejected for the phase margin. The larger output devices pull the
       mirror poles down.
   * - ``tail_10ua_ratio_4``: 10 uA tail, inputs 8 / 0.5 um, output
       mirrors at four, 0.54 pF
     - phase margin 45.2 deg at typ and 30.4 deg at fast; overshoot
       79.0 mV at fast; noise 75.2 nV/rtHz at typ
     - rejected for the phase margin.
   * - ``long_mirrors``: the PMOS mirrors also at 1 um and twice the width
     - phase margin 57.5 deg at typ and 46.1 deg at fast; overshoot 56.9 mV
       at fast; noise 74.3 nV/rtHz at typ
     - rejected for the phase margin.

The options below were tried on the earlier design, with 50 uA in each
copy of IBIAS, a 1.35 pF compensation capacitor and mirrors at four, and
their figures are against that design's (typ noise 78.3 nV/rtHz, own
current 217 to 245 uA). The first two were run at the commits named, with
``python3 -m rosctank.regulatorbench --corner NAME``, and the others by the
command of Results, whose generated table at commit 10d535f holds them.
Their trial files were removed with the change of sizes, since they change
the earlier design's sizes.

.. list-table:: Options tried on the earlier design
   :header-rows: 1

   * - Option
     - Figures
     - Outcome
   * - reference ramped from EN by an rppd and cap_cmim (7.8 kOhm, 0.49 pF)
       after the replica, with an amplifier of 1 um mirrors at two
       (commit 918f402)
     - settling 58.6 ns at typ, 99.2 ns at slow_cold and 119.6 ns at slow;
       overshoot 5.7 mV at typ and 18.7 mV at fast; noise 72.6 nV/rtHz at typ
     - rejected. The pair stays off until the ramp passes its threshold, and
       the compensation capacitor's slew limit bounds the rise on its own.
       The lower noise came from the longer mirrors, which the quiet
       amplifier trial covers.
   * - replica fed from SENSE through an rppd equal to the sense resistor,
       with no PMOS mirror, and a start sink (commit 7e3a219)
     - loop gain 30.2 dB and noise 113.6 nV/rtHz at typ; settling 149.9 ns
       at typ and 109.9 ns at fast; at slow the joint had not settled in
       200 ns
     - rejected. The replica's branch divides the feedback, which raises
       every input noise by about 1.7, and the start is slow.
   * - ``exact_replica``: the replica at the tail diode's own density,
       2 / 0.5 um, sense resistor 13.8 um
     - greatest joint 1.008 V at slow_cold and 1.024 V at ss_wcs_m40; least
       joint 0.969 V at ss_bcs_125; noise 86.2 nV/rtHz at typ
     - rejected. Its gate voltage is flat over temperature, so the joint
       misses the stress bound at ss_wcs_m40 and D10's 1.0 V at ss_bcs_125.
   * - ``dense_replica``: 0.75 / 0.5 um, sense resistor 6.4 um
     - greatest joint 0.986 V at slow_cold and 1.003 V at ss_wcs_m40; noise
       124.2 nV/rtHz at ss_bcs_125 against 100.2
     - met every window, 11 mV from the stress bound at ss_wcs_m40 against
       35 mV for the design file. Rejected for that margin and the noise.
   * - ``narrow_reference_mirror``: PMOS mirror at W/L = 8, 16 / 2 um
     - replica 0.768 V at slow against 0.807 V; the joint within 2 mV of the
       design file's at typ, slow and slow_cold; 6 uA less current at typ
     - rejected. Its source and the copy of IBIAS under it lose their
       saturation at 1.08 V, so the reference follows VDD. The joint hardly
       moves only because slow is in dropout.
   * - ``pass_60``, ``pass_120``: pass device of 60 or 120 um
     - least joint at slow 0.950 and 1.014 V against 0.982 V; at slow_cold
       and typ within 10 mV of the design file's
     - 60 um keeps 20 mV over the tail's bound at slow, too little. 120 um
       keeps 84 mV and changes the rest little. 80 um, which keeps 52 mV, was
       kept for its smaller area and gate capacitance.
   * - ``compensation_0p6pf``, ``compensation_0p94pf``
     - phase margin 43.8 and 56.7 deg at fast; overshoot 69.2 and 33.4 mV at
       fast; settling 13.7 and 16.7 ns at fast
     - rejected. 0.6 pF fails the 45 degree limit, and both overshoot more.
   * - ``quiet_amplifier``: four times the amplifier's gate area, 1.94 pF
     - noise 71.3 nV/rtHz at typ against 78.3; phase margin 43.1 deg at
       fast; overshoot 60.6 mV and settling 39.6 ns at fast
     - rejected for the phase margin and the overshoot.
   * - ``double_branches``: 100 uA in each copy of IBIAS
     - noise 71.3 nV/rtHz at typ against 78.3; own current 388 uA against
       234 uA
     - rejected. 154 uA more brings the core's supply current near 1.9 mA
       against its 2.0 mA row, for 7 nV/rtHz.

Layout
------

``layout/tap_regulator.py`` draws the cell with klayout.db from the design
file, with the kit's PCells and the drawing helpers of ``layout/sheet.py``.

.. code-block:: text

   layout/draw layout/tap_regulator.py -rd out=build/gds/tap_regulator.gds

The devices stand in two rows with a routing channel between them, the PMOS
row under the VDD rail at the top and the NMOS row on the VSS rail at the
bottom, and the two capacitors stand at the right. Each block of a row is one
kit PCell. Its gate fingers are joined by a poly bar towards the channel with
its contact at the left end, and a second gate net, where a block has one, by
a bar towards the rail with its contact at the right end. The supply's
diffusion strips run on Metal1 to the rail. Every other diffusion net of a
block is gathered on a Metal2 bar of its own between the block and the
channel. Each block sits with its last bar at the channel's edge, so that a
shallow block's drops are as short as a deep one's. Each net of the channel
has one Metal4 track, 0.3 um wide at a 0.7 um pitch, which the NMOS row
reaches on Metal3 and the PMOS row on Metal5, so the two rows' drops never
meet. TAP has a 1 um track, and each of the pass device's ten drain strips
drops onto it.

The PMOS row holds, from the left, the reference mirror, the ENB inverter's
PMOS, the load pair, the output pair, the gate pull-up and the pass device.
The NMOS row holds the two copies of IBIAS, the replica and the EN switches
at the left, then the sense resistor along the row, and the amplifier with
its input pair under the load pair. This keeps the tracks of the mirror
nodes and SENSED a few microns long. In a first arrangement, not committed,
the sense resistor stood at the left of the row and SENSED ran beside NBIAS
for about 30 um. Taking SENSED's wiring capacitors out of that arrangement's
extracted netlist raised its phase margin at fast from 58.9 to 62.0 degrees.

.. list-table:: Matched pairs
   :header-rows: 1

   * - Pair, A and B
     - Fingers
     - Shared source
   * - ``reference_diode_p``, ``reference_source``
     - 16 of 8 / 4 um
     - VDD
   * - ``load_sense``, ``load_reference``
     - 4 of 1 / 0.5 um
     - VDD
   * - ``output_source``, ``turn_source``
     - 4 of 1 / 0.5 um
     - VDD
   * - ``input_sense``, ``input_reference``
     - 4 of 2 / 0.5 um
     - COMMON
   * - ``turn_diode``, ``output_sink``
     - 4 of 1 / 1 um
     - VSS

Each pair is one PCell whose fingers read ABBA, repeated for the reference
mirror, so that the two devices share a centroid and an orientation. A
device of one finger in the schematic is drawn as two fingers of half its
width. lvs merges parallel fingers, so the schematic keeps its devices as
they are. Device A takes both end fingers of the diffusion, and no dummy
fingers are drawn. The copies of IBIAS and the replica are each one PCell
of four or two fingers whose inner diffusions are left unwired, which makes
them the series stacks of the schematic.

The compensation capacitor stands across the GATE and TAP tracks. TAP
reaches its bottom plate through a column of Via4 cuts down the plate's
left margin, and GATE reaches its top plate through a TopVia1 on a Metal5
island beside it. A TopMetal1 strap joins a tab of that bottom plate,
through ten TopVia1 cuts, to the decoupling capacitor's top plate, and keeps
the 1.64 um of TM1.b from the GATE plate. The core's tail current takes
this path, and the pass device's current runs along the VDD rail, which is
doubled on Metal2 for it.
The decoupling capacitor's bottom plate lies over the VSS rail, which rises
to it through via stacks in the plate's margin. A ptap1 stands every 5 um
under the VSS rail, so that every NMOS lies well inside the 20 um of LU.b
from a tie. An ntap1 stands every 6 um under the VDD rail, inside one NWell over
the whole PMOS row. The kit's deck grows a buried layer inside that well,
and one nBuLay strip under the ntap1 row meets its sides, so that the union
stays a rectangle (NBL.a).

.. list-table:: Ports of the layout
   :header-rows: 1

   * - Port
     - Metal
     - Place
   * - VDD
     - Metal1
     - rail over the PMOS row
   * - VSS
     - Metal1
     - rail under the NMOS row and the decoupling capacitor
   * - EN, NBIAS
     - Metal4
     - their tracks in the channel
   * - TAP
     - TopMetal1
     - top plate of the decoupling capacitor, where the tank's joint lands
   * - SENSE
     - Metal1
     - left end of the sense resistor

Sign-off
~~~~~~~~

signoff's drc, lvs and pex pass on the cell. They were run on a copy of
``signoff/dco.toml`` whose library holds ``tap_regulator`` alone, with this
entry in place of the one without a layout.

.. code-block:: text

   [[cell]]
   name = "tap_regulator"
   ports = "VDD VSS EN NBIAS TAP SENSE"

.. code-block:: text

   python3 -m rosctank.regulator --out build/schematic
   layout/draw layout/tap_regulator.py -rd out=build/gds/tap_regulator.gds
   signoff run build/dco_tap_regulator.toml --only drc,lvs,pex -j 1

.. list-table:: Sign-off figures
   :header-rows: 1

   * - Figure
     - Value
   * - drc
     - no violation
   * - lvs
     - 30 devices and 6 ports match
   * - tap_regulator.area_um2
     - 5128.2, a cell of 155.4 by 33.0 um
   * - tap_regulator.wiring_fF
     - 196.3, without wire resistance

Schematic against extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench runs on the extracted netlist that signoff's pex writes
(``build/signoff/dco/netlists/tap_regulator.spice``) as on the schematic.
The tables below were made by

.. code-block:: text

   python3 -m rosctank.regulatorextracted --run

which runs the bench on both netlists at typ, slow and fast, judges the
extracted runs by the windows of the design file at those corners and by
the bench's 45 degrees of phase margin, and writes
``doc/tap_regulator_extracted.rst``.

.. include:: tap_regulator_extracted.rst

The joint moves by 2 mV or less. At slow the regulator is in dropout on
both netlists, with VDD less the joint at 2 mA of 0.092 V on the schematic
and 0.090 V on the extracted netlist, and the loop gain stays below 0 dB,
so slow has no phase margin. The phase margin falls from 70.5 to 68.5
degrees at typ and from 62.9 to 60.6 degrees at fast, and the overshoot
after EN at fast grows from 11.6 to 16.9 mV. The design file's compensation
was chosen for at least 60 degrees at fast, which the extracted cell keeps
by 0.6 degrees.

The wiring accounts for the loss. The extracted netlist with its 103 wiring
capacitors taken out (``grep -v '^Cw'``) gives 72.0 degrees at typ and 65.4
degrees at fast, above the schematic, because the split fingers and the
drawn diffusions differ from the schematic's devices. The wiring therefore
costs 3.5 degrees at typ and 4.7 degrees at fast. The table below takes out
the wiring capacitors of one net at a time, each run by ``python3 -m
rosctank.regulatorbench --corner fast --netlist FILE`` on a copy of the
extracted netlist less the lines ``Cw`` that name that net. The mirror nodes
and SENSED lead. The gains do not add up to the whole, since a capacitor
between two of these nets is taken out with either. Taking out TAP's wiring
lowers the margin a little. The 4.8 fF from GATE to TAP alone, taken out,
gives 60.1 degrees and a unity-gain frequency of 95.2 MHz against 93.5 MHz,
so that capacitance adds to the compensation capacitor.

.. list-table:: Phase margin at fast with one net's wiring taken out
   :header-rows: 1

   * - Wiring taken out
     - Phase margin (deg)
   * - none
     - 60.6
   * - LOAD_SENSE
     - 63.2
   * - LOAD_REF
     - 62.7
   * - SENSED
     - 62.0
   * - TURN
     - 61.6
   * - COMMON
     - 61.0
   * - NTAIL
     - 60.8
   * - GATE
     - 60.7
   * - REPLICA
     - 60.7
   * - TAP
     - 60.2
   * - all 103 capacitors
     - 65.4

Integration
-----------

In ``dco_core`` the regulator's VDD and VSS are the core's, EN is the core's
EN, NBIAS is the tail-mirror diode's gate and drain (or the tail filter's
output, see Noise), and TAP and SENSE both wire to the joint of the two
spirals. The tank cell ``tank`` puts that joint on its VDD port, so the core
wires the tank's VDD port to TAP. In the layout TAP is the decoupling
capacitor's top plate on TopMetal1, the metal of the tank's VDD port. The osc bench prints the joint and the pass
gate at every corner, and
its stress figure covers the regulator's devices over the start from EN low.
The pass gate is net GATE inside the regulator's instance.

Not run
-------

The extracted netlist was run at typ, slow and fast only. The crossings,
the pairings and the trials ran on the schematic alone. Wire resistance is
not extracted, since signoff's pex runs with parasitics "c". Mismatch was
not run, so the amplifier's random offset and the spread of the
copies of IBIAS are not in the joint's figures. The bench's load is a
current sink and a sine, not the core. The tail's headroom and the stress
with the regulator in place are for the osc bench.
