Clock buffer
============

``clock_buffer`` turns one tank node of the DCO core into a rail-to-rail
clock on VDDB. The block holds two, one on OUTP driving CKP and one on OUTN
driving CKN. The sizes and the reason for each are in
``design/clock_buffer.yaml``, the netlist template is
``templates/clock_buffer.spice.j2``, and ``python3 -m rosctank.clockbuffer``
writes ``build/schematic/clock_buffer.spice``. The cell holds only
sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim, all at L = 0.13 um.

The design
----------

The tank node sits at the regulated joint, 0.95 to 1.05 V, with 0.15 V of
peak at slow and at slow_cold and up to 0.35 V at fast. At ss and 1.08 V the
thresholds of sg13_lv_nmos and sg13_lv_pmos add up to more than VDDB, so an
inverter biased at its own trip point runs in weak inversion and two of them
do not toggle (design review, third round, case D7). The buffer is therefore
a chain of four split-gate inverters. In each stage the NMOS gate and the
PMOS gate are coupled from the previous node by cap_cmim capacitors of their
own and biased apart, so that both devices conduct in strong inversion and
their transconductances add. The last stage drives CK.

Each NMOS gate is biased from its own stage's output through two rppd in
series. Their joint carries a cap_cmim to VSS and an rppd to VDDB, which sets
the gate a third of the way from the output up to VDDB and puts every output
near 0.6 V. The joint is a ground at the clock frequency, so the gate sees a
plain resistor and no Miller resistance, while each stage keeps a DC loop of
its own. A diode-connected sg13_lv_pmos with an rppd to VSS sets VBP, and
each stage's PMOS gate returns through an rppd to a filtered copy of VBP
(an rppd from VBP and a cap_cmim to VDDB). The filters keep the stages from
forming a loop through VBP. The VDDB current follows (VDDB - Vsg)/R of the
bias diode, so it roughly doubles from slow to fast.

The cell is single-ended and each side has its own. A differential pair
gives the same single-ended transconductance per unit of current as one
split stage and needs a tail that 1.08 V does not leave room for under a
0.8 V gate-source drop. The input is AC-coupled, so the tank's DC level sets
only the charge of the input capacitors.

.. list-table:: Ports of clock_buffer
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - IN
     - input
     - tank node, OUTP for the CKP buffer and OUTN for the CKN buffer
   * - CK
     - output
     - rail-to-rail clock on VDDB, CKP or CKN
   * - VDDB
     - supply
     - buffer supply, equal to the corner's VDD
   * - VSS
     - supply
     - ground and the substrate terminal of every rppd

.. list-table:: Devices of clock_buffer
   :header-rows: 1

   * - Part
     - NMOS W (um)
     - PMOS W (um)
     - Coupling cap_cmim, NMOS and PMOS gate (um square)
   * - stage 0
     - 3
     - 6
     - 6 and 7
   * - stage 1
     - 3
     - 6
     - 6 and 7
   * - stage 2
     - 4
     - 8
     - 6 and 7
   * - stage 3, drives CK
     - 5
     - 10
     - 4 and 8
   * - bias diode
     -
     - 1
     - 10 um square bypass to VDDB

Every stage also holds three rppd of 0.5 um width in its NMOS bias (10 um
with 3 bends to the output, 10 um with 3 bends to the gate, 20 um with
3 bends to VDDB) with a 6 um square cap_cmim at their joint, an rppd of
10 um with 3 bends from its filtered VBP to the PMOS gate, and the VBP filter
(10 um with 3 bends and a 6 um square cap_cmim). The bias resistor is 25 um
of 0.5 um rppd. The cell has 9 MOS devices, 21 rppd and 17 cap_cmim.

The bench
---------

``python3 -m rosctank.bufferbench`` drives IN from an ideal sine source about
a DC level and loads CK with the divider's first inverter (sg13_lv, Wn = 2 um,
Wp = 4 um, L = 0.13 um). The load sits on a source of its own at the corner's
VDD, so the VDDB current is the cell's alone. The deck template is
``templates/bench_clock_buffer.j2`` and every setting comes from the
``bench`` entry of ``design/clock_buffer.yaml``. At each corner the bench
runs every combination of 4.3 and 5.6 GHz, 0.15 and 0.35 V of peak, and a DC
level of 0.95 and 1.05 V. Each case settles for 48 periods and is judged over
the 16 that follow, at a step of 1/100 of a period. A ninth run, the quiet
case, drives 0.35 V at 5.6 GHz with an amplitude that decays by e each
nanosecond, and measures CK over the last 10 ns of 50 ns.

Under signoff the bench includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``
and works in ``$SIGNOFF_DIR``. Given ``--corner NAME``, it runs at that corner
or crossing of ``spec.yaml`` in ``build/clock_buffer/NAME`` on the schematic,
or on the netlist that ``--netlist`` names. It prints the figures below,
each the worst over the cases, and keeps every case in ``figures.json``.

.. list-table:: Figures of the clock buffer bench
   :header-rows: 1

   * - Figure
     - Meaning
   * - toggle
     - 1 when CK falls below 10 % and rises above 90 % of VDDB in every
       cycle of every case's window, else 0
   * - ck_low_v, ck_high_v
     - the highest of the cycles' minima and the lowest of their maxima
   * - idd_vddb_ua
     - the cell's VDDB current, averaged over the window
   * - idd_quiescent_ua
     - the cell's VDDB current at the operating point, before the drive
   * - cin_ff, gin_us
     - input capacitance and conductance, from the fundamentals of the
       input current and voltage by Fourier over the window, single-ended
       from IN to ground
   * - quiet_vpp_v
     - CK's peak-to-peak swing in the quiet case's last 10 ns
   * - quiet_share
     - quiet_vpp_v over the mean VDDB of the same 10 ns
   * - vstress_v
     - largest voltage between any two terminals of any MOS device of the
       cell over every run
   * - ms_per_point
     - CPU time of all runs over their timepoints

The bench exits with status 1 and names each failing case when CK misses
either crossing in any cycle, when quiet_vpp_v reaches a tenth of VDDB (the
buffer then oscillates by itself, which would pass the toggle check), or
when a device sees more than 1.65 V. Under signoff these misses are printed
as notes and the bench exits with status 0, because signoff judges the
figures against its own rows and a non-zero exit would void the run. A
missing or unreadable input exits with status 2 and a failed simulation
with status 3, also under signoff.

``signoff/dco.toml`` runs the bench as ``buffer`` on the extracted cell at
typ, slow and fast, and holds two rows of the project's own configuration.

.. list-table:: Rows of the clock buffer in signoff/dco.toml
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - buffer_toggle
     - buffer.toggle
     - at least 1
   * - buffer_quiet
     - buffer.quiet_share
     - at most 0.1

At slow, halving the step and doubling both the settling and the judged
window moved ck_low_v by 0.1 mV, ck_high_v by 0.05 mV, idd_vddb_ua by 0.2 %
and cin_ff by 0.04 %. The two DC levels gave the same figures to four
digits in every case, since cap_cmim is linear.

Results
-------

Each row is one run of ``python3 -m rosctank.bufferbench --corner NAME`` on
the schematic that ``python3 -m rosctank.clockbuffer`` writes from this
commit's design file. Every case toggles at every corner and crossing.

.. list-table:: Clock buffer on the schematic, worst over 8 cases
   :header-rows: 1

   * - Corner
     - ck_low_v (10 %)
     - ck_high_v (90 %)
     - idd_vddb_ua
     - idd_quiescent_ua
     - cin_ff
     - gin_us
     - quiet_vpp_v
     - vstress_v
   * - typ
     - -0.017 (0.120)
     - 1.212 (1.080)
     - 1009
     - 1157
     - 19.5
     - 297
     - 6e-5
     - 1.30
   * - slow
     - -0.001 (0.108)
     - 1.086 (0.972)
     - 787
     - 777
     - 17.4
     - 247
     - 2e-4
     - 1.19
   * - fast
     - -0.019 (0.132)
     - 1.319 (1.188)
     - 1305
     - 1694
     - 21.9
     - 336
     - 6e-5
     - 1.45
   * - slow_cold
     - -0.016 (0.108)
     - 1.109 (0.972)
     - 774
     - 678
     - 18.3
     - 271
     - 2e-3
     - 1.29
   * - fast_hot_low
     - -0.005 (0.108)
     - 1.071 (0.972)
     - 1038
     - 1210
     - 19.3
     - 276
     - 2e-5
     - 1.16
   * - slow_mos_fast_passives
     - 0.008 (0.108)
     - 1.082 (0.972)
     - 817
     - 872
     - 17.5
     - 251
     - 3e-5
     - 1.21
   * - fast_mos_slow_passives
     - -0.026 (0.132)
     - 1.328 (1.188)
     - 1217
     - 1483
     - 21.6
     - 333
     - 6e-4
     - 1.48

The worst crossings come from the cases at 0.15 V and 5.6 GHz. The smallest
margin is 99 mV on the 90 % crossing at fast_hot_low. The figures
are per side. The two buffers together load the tank with 8.7 to 11 fF of
differential capacitance, and their input conductance of 247 to 336 uS on
each side is a parallel resistance of 6.0 to 8.1 kOhm across the tank, which
the hand equations charge against Rp (doc/core.rst). The runs took 0.27 to
0.34 ms of CPU for each timepoint.

The chain of 2/4, 2/4, 3/6 and 4/8 um stages that came before gave 12.9 to
15.7 fF and 179 to 239 uS over the same points, with a smallest margin of
68 mV at slow_mos_fast_passives.

Hand check
----------

The quiescent VDDB current at typ is the bias diode's current times one
plus the stages' PMOS widths over the diode's, plus the four NMOS bias
dividers. With Rb = 260 Ohm x 25 um / 0.512 um + 140 Ohm = 12.84 kOhm and
Vsg = 0.74 V, the diode carries 35.8 uA, the stages 30 times that, 1075 uA,
and the dividers 4 x 0.63 V / 63.4 kOhm = 39.7 uA, which adds up to 1151 uA.
The bench gives 1157 uA, 0.6 % more. ``tests/test_bufferbench.py`` holds the
two within 10 % at typ, and ``tests/test_clockbuffer.py`` holds the rppd
formula within 0.2 % of one .op of each rppd size in the cell.

Added capacitance
-----------------

The schematic has no wiring, and cap_cmim's model has no bottom-plate
capacitance. Probe runs added an ideal capacitor to VSS at each of the
12 signal nodes (both gates of every stage, the three inner outputs and CK)
at slow and 5.6 GHz with 0.15 V. On the earlier chain of 2/4, 2/4, 3/6 and
4/8 um stages, 1 fF at each node still toggled (CK reached 0.071 and 0.998 V
at slow), and 2 fF did not (0.147 and 0.881 V). A drawn cell puts about that
much wiring and plate capacitance on each node, so the chain was widened to
3/6, 3/6, 4/8 and 5/10 um with coupling capacitors one size up.

The rows below are runs of the full bench (``python3 -m rosctank.bufferbench
--corner NAME --netlist COPY``) on copies of the schematic with the
capacitors added. Each gives the worst of the eight cases.

.. list-table:: Bench with capacitance added on every signal node
   :header-rows: 1

   * - Chain
     - Added on each node
     - slow, CK low and high (V)
     - slow_cold, CK low and high (V)
   * - 2/4, 2/4, 3/6, 4/8 um
     - 2 fF
     - 0.167 and 0.955, no toggle
     - 0.061 and 1.063
   * - 3/6, 3/6, 4/8, 5/10 um
     - 2 fF
     - 0.030 and 1.063
     - -0.003 and 1.102
   * - 3/6, 3/6, 4/8, 5/10 um
     - 3 fF
     - 0.064 and 1.034
     - 0.008 and 1.092
   * - 2/4 first stage, then 3/6, 4/8, 5/10 um
     - 3 fF
     - 0.167 and 0.964, no toggle
     - 0.058 and 1.066
   * - 3/6, 3/6, 4/8, 5/10 um, last NMOS coupled by 4 um
     - 3 fF
     - 0.084 and 1.020
     - 0.018 and 1.084

The wider chain draws about 30 % more VDDB current (777 against 584 uA at
rest at slow) and loads the tank with about 40 % more input conductance.
A narrow first stage in front of the wider ones keeps the input at 15 fF and
140 uS but misses at slow with 3 fF a node, so it was not taken. The last
row is the chain as committed, whose last NMOS gate is coupled by a 4 um
square (Start-up kick below).

Options tried
-------------

The rows marked bench are runs of ``python3 -m rosctank.bufferbench --corner
NAME --netlist tests/cases/clock_buffer/FILE``. The other rows are probe
runs on the schematic with the same drive and load at 5.6 GHz and 0.15 V,
settled for 30 periods and judged over 10, with the load on the cell's
supply. Their currents include the load inverter.

.. list-table:: Buffers that were tried and set aside
   :header-rows: 1

   * - Buffer
     - Run
     - Result
   * - self-biased 2/4 inverter and a second 2/4 inverter
       (``two_inverters.spice``, case D7)
     - bench, slow and slow_cold
     - CK between 0.451 and 0.654 V at slow and between 0.462 and 0.526 V at
       slow_cold, no toggle
   * - five DC-coupled 2/4 inverters, the first self-biased
     - probe, slow and slow_cold
     - the chain's DC gain pulled CK to a rail, no toggle
   * - NMOS common source (4 um, 0.85 kOhm rppd load), then a self-biased
       inverter and an inverter
     - probe, slow_cold
     - CK between 0.447 and 0.513 V, 309 uA
   * - one split stage, then a self-biased inverter and an inverter
     - probe, slow and slow_cold
     - CK between 0.371 and 0.710 V at slow and 0.396 and 0.573 V at
       slow_cold, while the same chain toggled at typ. Inverters at ss need
       nearly rail-to-rail inputs at 5.6 GHz
   * - three split stages with the NMOS gate tied to its output by one rppd,
       then a 2/4 inverter
     - probe, slow_cold
     - the outputs sat at the NMOS gate-source drop, about 0.8 V, and CK
       stayed between -0.076 and 0.361 V
   * - five split stages biased by an rppd divider from output and VDDB,
       no joint capacitor
     - probe, slow and fast
     - toggled at slow (0.079 and 1.026 V) for 776 uA at slow and 1425 uA at
       fast. The divider's Miller resistance loads each gate. With 2 fF at
       each node even six stages missed (0.201 and 0.935 V at 919 uA)
   * - four split stages whose NMOS gates share one replica bias
       (``replica_bias.spice``)
     - bench, slow and slow_cold
     - toggled (-0.009 and 1.088 V at slow, 598 uA), but quiet_vpp_v was
       1.073 V at slow and 1.081 V at slow_cold. The shared bias closes a
       loop, and in a probe CK kept toggling at about 470 MHz after the
       drive had gone
   * - the chosen chain with three stages (2/4, 2/4 and 3/6 um), a 20 um
       bias resistor and no VBP filters
     - probe, slow
     - CK between 0.134 and 1.011 V, no toggle
   * - the chosen chain without VBP filters, 600 fF on VBP
       (``shared_vbp.spice``)
     - bench, fast_mos_slow_passives
     - toggled, but quiet_vpp_v was 0.109 V against a limit of 0.132 V. With
       5 kOhm PMOS gate resistors a probe's ring grew from 0.68 V peak to
       peak over 20 to 30 ns to 1.19 V over 50 to 57 ns

Layout
------

``layout/clock_buffer.py`` draws the cell from the same design file
(``layout/README.md`` gives the floorplan and the ports). The chain runs
from IN at the left to CK at the right, each stage's two coupling
capacitors beside its inverter with their bottom plates joined on the
driving node, so that the gate and drain nodes keep short wiring. The bias
networks lie above and below the chain. signoff's drc, lvs and pex pass
(``signoff run signoff/dco.toml --only drc,lvs,pex``), with 47 devices
matched, 193.3 fF of wiring in the extraction and an area of 4,755.4 um2.

.. list-table:: Extracted capacitance of the signal nodes to VSS and VDDB (fF)
   :header-rows: 1

   * - Node
     - To VSS and VDDB
     - To every other net
   * - GN0, GN1, GN2, GN3
     - 1.84, 1.79, 1.69, 1.84
     - 3.35, 3.36, 3.21, 3.19
   * - GP0, GP1, GP2, GP3
     - 2.22, 2.16, 2.30, 2.71
     - 3.92, 3.93, 4.11, 4.64
   * - D0, D1, D2
     - 3.71, 3.80, 4.62
     - 5.76, 5.81, 6.65
   * - CK
     - 2.81
     - 3.19

The table sums the capacitors of signoff's pex netlist that join each node
to VSS and VDDB, and to every net. The inner outputs carry most, from the Metal5 bottom plates of the next
coupling pair and the sidewall capacitance between each inverter's drain
and source strips. Each gate also couples to its own driving node by 0.6 to
0.9 fF, which adds to its coupling capacitor.

Extracted cell
--------------

``make buffer-extracted`` extracts the cell with ``signoff extract`` and
runs the bench on the schematic and on the extraction at typ, slow, fast and
slow_cold. ``python3 -m rosctank.bufferextracted`` writes the table below
from those runs.

.. include:: clock_buffer_extracted.rst

The extracted cell toggles in every case at every point. Its smallest
margin, 57 mV under the 10 % crossing at slow, is 52 mV less than the
schematic's, and its input capacitance is 2.4 to 3.4 fF larger. The input
conductance is 6 to 9 % lower. ``signoff sim signoff/dco.toml buffer -j 2``
gave the same figures at typ, slow and fast as the table, and met both rows.

The other crossings ran once on the extraction (``python3 -m
rosctank.bufferbench --corner NAME --netlist build/extracted/clock_buffer.spice``)
and toggle as well.

.. list-table:: Extracted clock buffer at the other crossings, worst over 8 cases
   :header-rows: 1

   * - Crossing
     - ck_low_v (10 %)
     - ck_high_v (90 %)
     - cin_ff
     - gin_us
     - vstress_v
   * - fast_hot_low
     - 0.004 (0.108)
     - 1.061 (0.972)
     - 22.2
     - 258
     - 1.14
   * - slow_mos_fast_passives
     - 0.062 (0.108)
     - 1.043 (0.972)
     - 20.8
     - 230
     - 1.21
   * - fast_mos_slow_passives
     - -0.017 (0.132)
     - 1.319 (1.188)
     - 24.1
     - 312
     - 1.44

The hand equations of the core still charge each tank node with the
schematic's worst input, 21.9 fF and 336 uS, because the dco_core schematic
holds the schematic buffer. The extracted buffer's worst is 24.3 fF and
316 uS.

Start-up kick
-------------

While the joint rises after EN, the tank nodes move by most of a volt in
common mode, and the AC-coupled chain sits at its rails before the
oscillation reaches it. The last stage's NMOS gate bias loop charges the
gate while D2 is low, and the first full swing of D2 then couples onto the
charged gate. In the core's osc bench at fast (seed of spec.yaml) the gate
of ``xbuffer_n.xmn3`` reached 1.662 V about 20 ns after EN with its drain
low, over the 1.65 V limit, when its coupling capacitor was a 7 um square.
Runs of ``python3 -m rosctank.oscbench --corner fast -j 2`` on the
schematic with that stage's sizes changed read 1.679 V with the earlier
4/8 um stage and its 6 um coupling, 1.634 V with a 5 um coupling and
1.565 V with a 4 um coupling. The 4 um square, about 0.7 of D2 on the gate,
is committed. It leaves the toggle figures above within 10 mV of the 7 um
square's on the schematic. With it the osc bench read 1.614 V at the
fast_mos_slow_passives crossing, 1.520 V at slow_cold and 1.491 V at typ,
all under the limit, and the plan's 80 mV margin is still missed at the
crossing (``miss:buffer_startup_stress``).

What was not run
----------------

The dco_core schematic holds the schematic buffer, so the toggle check with
the oscillator's own waveform (the osc bench's clock_toggle row) has not run
on the drawn cell. No mismatch sample was run, and the output's duty cycle,
its jitter and the buffer's supply sensitivity were not measured.
