Design review
=============

The findings below come from the review of the plan of the DCO core that
preceded design work. A second reading of the plan added the cases D1 to
D4, a third, after the bank units were measured, D5 to D9, and a fourth, of
the regulated centre tap, D10 to D12. Each row gives the failing case,
its severity, the fix or the reason for none, and the test or run that covers
it. Where the part is not built yet, the row names the pending entry that
keeps it open. Rows 1 to 11 follow the numbering of the review of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A complementary pair of 40/80 um a side leaves the tail 0.11 V at typ
       and does not start at the slow and cold crossing, because two
       thresholds and a tail do not fit in 1.08 V.
     - high
     - NMOS cross pair with an NMOS tail, fed through two inductor2 spirals
       whose joint is the regulated centre tap (D5). The current is taken
       at the DC balance point, and the tail keeps 50 mV over its Vdsat at
       slow and at slow and cold.
     - ``python3 -m rosctank.core hand`` works the balance point from the
       gm/ID tables and holds the headroom at slow and slow_cold
       (doc/core.rst), and ``tests/test_core_design.py`` runs it. The
       simulated balance point is not built yet. Pending
       ``unbuilt:gm_cell`` and ``unbuilt:acceptance``.
   * - 2
     - The tuning budget left out the pair, so a 240 um pair added 650 fF
       and f_high fell to 4.77 GHz.
     - high
     - The hand equations charge the pair, the banks' off states, the load
       and the inductor oxide to the tank, and coverage is an optimiser
       constraint.
     - The core's hand equations charge the pair, the measured units, the
       clock buffers, the spirals' oxide and the wiring, and hold the
       coverage with L 5 % either side and twice the rail shift, which
       placed the tank (doc/core.rst). The tune bench measures f_high and
       the bank steps on the dco_core schematic, which signoff runs at the
       three corners in CI, with f_high of 7.11 to 7.18 GHz there
       (doc/tune_bench.rst). Pending ``dco:spec:tune_high``, as the core
       has no layout yet, and ``miss:core_coverage_low`` for the hand
       equations' low side.
   * - 3
     - With a unit step sigma of 2.8 to 4.5 %, the 127 to 128 step of the
       binary fine bank has a sigma of 0.44 to 0.7 LSB, so 30 samples all
       within 0.5 to 1.5 LSB is very unlikely.
     - high
     - None to the bank plan or the limit. Row 6 stays pending and follows
       the out-of-reach procedure if three recorded attempts confirm the
       analysis.
     - The 30-sample fine_unit Monte Carlo of the units report is the
       first recorded attempt. It found a unit sigma of 3.74 % on the
       extracted netlist, 0.60 LSB on the 127 to 128 step. Attempts 2 and
       3 (units driven about VDD, the drawn bit map) predict 0.59 and
       0.60 LSB (doc/fine_bank_report.rst). signoff runs the fine bench
       with 30 samples on the extracted bank in CI. The three bank results
       held all eight steps within the limits in 13 (schematic bank), 11
       and 12 of 30 samples, which confirms the analysis
       (doc/fine_bank_report.rst, Bank results). Pending
       ``dco:spec:fine_step_min`` and ``dco:spec:fine_step_max`` as out of
       reach, with the best figures.
   * - 4
     - With source and drain following the bit, a high bit removed
       capacitance, and the series pair gives half the expected step.
     - high
     - The joined source and drain of the fine unit are driven by the bit's
       complement, and the first cut is 46 aF, 150 kHz.
     - The unit bench fails on any step that is not positive, in
       ``make units`` at every corner, and
       ``tests/test_unitbench.py::test_swapped_states_fail`` swaps the
       states and expects the failure.
   * - 5
     - An off MSB switch with its terminals at VDD sees 0.87 to 1.77 V
       against its grounded gate at fast.
     - medium
     - The off-state bias of the switch terminals is VDD/2, and the osc
       bench holds the device stress row at every corner.
     - The unit bench fails when any device of a unit sees more than
       1.65 V. At fast the off MSB switch sees 0.79 V extracted (units
       report). The core figure is pending as ``dco:spec:device_stress``.
   * - 6
     - The planned benches take about 8 hours on 2 cores at 9.4 ms per
       timepoint of the extracted core.
     - high
     - Every short form is budgeted in timepoints from the measured cost of
       an extracted netlist, and the CI run is timed.
     - An array of extracted units with the core's 600 PSP devices took
       10.9 and 11.1 ms per timepoint in two runs (units report). The osc
       bench's short form is 52 ns, about 6,800 timepoints a code at 11 to
       16 ms a point on the dco_core schematic, and the tune bench takes
       about 8,000 timepoints a corner (doc/osc_bench.rst,
       doc/tune_bench.rst). The README's CI table records the timed run.
       The extracted core is not built, so its ms per timepoint is not
       measured.
   * - 7
     - trnoise gave a different value at the same point in two runs with the
       same seed.
     - medium
     - Start-up uses trrandom seeded from SIGNOFF_SEED. The pn figures keep
       trnoise, with a window long enough that ten repeats spread by less
       than a third of each tolerance.
     - The osc bench's start-up noise is trrandom under ``.options seed``
       from SIGNOFF_SEED, and a repeat of one run with the same seed wrote
       equal data files byte for byte (doc/osc_bench.rst). The pn bench is
       not built yet. Pending ``unbuilt:pn_repeat_spread``.
   * - 8
     - Halving the cross pair's width leaves the current-limited swing and a
       start-up margin above 2, so neither row may fail.
     - high
     - Two named fault entries, one for swing and one for start-up. A fault
       that the honest design does not expose stays as a listed miss.
     - The faults ``pair_halved_swing`` and ``pair_halved_startup`` of
       ``signoff/dco.toml`` patch the core's design file to a 32 um pair,
       and signoff runs each row on the patched schematic in CI. With half
       the pair the core still swings 0.941 Vpp and reaches 90 % in 42.5 ns
       at slow with every unit on, so neither row fails (doc/osc_bench.rst).
       Pending ``dco:faults:pair_halved_swing`` and
       ``dco:faults:pair_halved_startup`` with those figures.
   * - 9
     - Shorting a fine unit's source to its drain changes nothing, and a
       fault copy that keeps the clean build simulates the clean netlist.
     - high
     - The short joins bit 7's drive net to VSS, and every layout fault
       reruns the layout script and the own extraction.
     - The tank faults (``tank_open`` and ``topmetal2_spacing``) rerun the
       layout script and the own extraction, and ``signoff run`` catches
       both. The fine-bank short ``tests/faults/fine_msb_short.patch``
       joins bit 7's source-drain net to VSS in the fine bank's layout
       script, and the fault ``fine_msb_short_lvs`` reruns the layout and
       is caught by lvs. The fault ``fine_msb_short_steps`` reruns the
       layout and signoff's extraction, and the fine bench reads
       step_min_lsb of -255 in all 30 samples. Row fine_step_min fails on
       the clean bank too, where it is out of reach, so signoff counts the
       fault as one that can catch nothing. Pending
       ``dco:faults:fine_msb_short_steps`` with that figure.
   * - 10
     - fine_cover needs the largest LSB step and the fine span at every
       corner, which no bench measured.
     - medium
     - The tune bench measures the LSB carries at MSB 0 and FINE 0 and 255
       at every corner, and owns the fine LSB row.
     - The tune bench measures the LSB carries at MSB 0 and FINE 0, the
       fine span over FINE 3 to 251 and the fine step at MSB 0 and LSB 0,
       and signoff runs it on the dco_core schematic at the three corners
       in CI (doc/tune_bench.rst). Pending ``dco:spec:tune_fine_cover`` and
       ``dco:spec:fine_lsb``, as the core has no layout yet.
   * - 11
     - cornerCAP.lib scales cap_cmim by 0.9 and 1.1, a 22 % spread where the
       plan said 10 %.
     - low
     - The plan states the scale factors.
     - The unit benches run at cap_bcs (fast) and cap_wcs (slow), and the
       MSB hand check applies the same scale factors.
   * - D1
     - OUTP and OUTN swing about VDD, so an inverter wired straight to a
       tank node never toggles. An sg13_lv inverter (Wn = 2 um,
       Wp = 4 um) driven at 4.9 GHz with VDD plus 0.2 V peak (mos_tt,
       1.2 V), 0.3 V peak (mos_ss, 1.08 V) and 0.33 V peak (mos_ff, 1.32 V),
       all at 27 C, held its output within 17 mV of ground. The typ run is
       ``tests/cases/review/divider_load_direct.sp``, and the other two
       change its model, supply and amplitude.
     - high
     - A clock buffer on each side inside the block, on its own supply
       VDDB, drives CKP and CKN, and every bench loads them with the
       divider's first inverter and checks the rail-to-rail toggle.
     - ``make buffer`` runs the buffer's bench at the three corners and
       the four crossings in CI, with the divider's inverter on its
       output (doc/clock_buffer.rst). The osc bench checks the toggle of
       CKP and CKN in the whole core at both end codes, as the project's
       row clock_toggle, which signoff judges on the dco_core schematic at
       typ, slow and fast in CI and which ``make osc`` runs at the four
       crossings. Both clocks toggle in every cycle at every point
       (doc/osc_bench.rst). signoff's rows buffer_toggle and buffer_quiet
       hold the drawn buffer's extraction at typ, slow and fast. Pending
       ``dco:spec:clock_toggle``, as the core has no layout yet.
   * - D2
     - At the balanced static point the tail noise is common mode, so the
       differential .noise that sizes the sources leaves out the mirror
       noise, which the frequency pushing turns into about -105 dBc/Hz.
     - high
     - Measure df/dI from two transients at different bias currents, and
       add the tail and mirror noise density at 1 MHz, flicker included,
       to pn.l1m_dbc.
     - Not built yet. Pending ``unbuilt:pn_tail_pushing``.
   * - D3
     - The osc rows take the worst over the measured codes but osc measured
       mid code only, where the fast stress and the slow swing pass with
       less margin than at the end codes.
     - high
     - The osc bench runs the all-on, mid and all-off codes at every corner
       and prints the worst value of each figure.
     - The osc bench runs the all-on and all-off codes and prints the worst
       of each figure, and its reducer has a test that the planted fault
       ``reducer_max_swing`` breaks. signoff runs it on the dco_core
       schematic at the three corners in CI. The long form's mid code ran
       at the three corners with ``make osc-mid``. Its swing at slow,
       t90 and stress lie between those of the end codes, but its VDD
       current lies up to 3 uA above both and its swing at fast 23 mV
       under both (doc/osc_bench.rst), far from either row.
   * - D4
     - The MASH output of -3 to +4 added to a fine code of 253 gives 257,
       which wraps to 1 and jumps about 38 MHz for one dither clock.
     - medium
     - The dithered integer code is held to 3 to 251, the PLL moves the LSB
       code beyond it, and fine_cover is computed over that range.
     - The tune bench takes fine_cover over FINE 3 to 251 and measures
       24 to 36 on the schematic at the corners and crossings
       (doc/tune_bench.rst). The dither and its code range are not built
       yet. Pending ``unbuilt:dither_code_range``.
   * - D5
     - With the joint at VDD, no fixed tail current met both swing at slow
       with every unit on and stress at fast with every unit off. A probe
       at 2 x 0.9 nH gave 0.71 Vpp at slow but 1.83 V on a tank node at
       fast for 1.3 mA, and 0.89 mA met stress but did not start at slow.
     - high
     - The joint is a centre tap that ``tap_regulator`` holds at 0.95 V at
       typ, following the NMOS threshold, and the tail current is fixed.
       The calibrated tail code stays the fallback and is not built.
     - ``make regulator`` runs the regulator's bench at the corners and
       crossings in CI (doc/tap_regulator.rst). With its joint the core's
       hand equations give 0.674 Vpp at slow with every unit on and the Q
       20 % low, over the 10 % margin, and at most 1.46 V across a device
       at any corner or crossing (doc/core.rst). On the dco_core schematic the osc bench gives
       1.019 Vpp at slow, and at most 1.514 V across a device at the
       corners and 1.636 V at the crossings, set by a clock buffer during
       start-up (doc/osc_bench.rst). Pending ``unbuilt:regulator_in_core``,
       ``miss:buffer_startup_stress`` and ``dco:spec:swing``.
   * - D6
     - With EN gating the tail mirror, the tail low-pass starts discharged
       and the tail reaches 90 % of its current after at least 0.7 us.
     - high
     - The diode and the filter stay biased while EN is low. EN switches
       the regulator's pass device and amplifier, and NBIAS is left alone.
     - The regulator's bench starts from EN low with the joint discharged
       and settles in 22.9 to 71.7 ns at the corners and crossings. The osc
       bench starts the dco_core schematic from its EN-low operating point,
       where the tail filter sits within 0.1 mV of the diode, and fails the
       run when the filter is not charged. signoff runs it at the three corners in
       CI, where t90 is 35.7 ns at worst, and at slow and cold it is
       54.8 ns (doc/osc_bench.rst). Pending ``unbuilt:gm_cell`` and
       ``dco:spec:startup``.
   * - D7
     - A self-biased inverter and a second inverter gave at best 0.30 to
       0.81 V at the output from 0.15 V a side at 4.3 GHz at ss, 125 C and
       1.08 V, against 0.11 and 0.97 V for the crossings.
     - high
     - The clock buffer is a chain of four split-gate inverters, each gate
       with its own cap_cmim and bias, so both devices of a stage conduct
       at ss and 1.08 V.
     - ``make buffer`` toggles it from 0.15 V a side at 4.3 and 5.6 GHz at
       the three corners and the four crossings in CI, with 99 mV of
       margin at worst. The chain was widened after a narrower one stopped
       toggling at slow with 2 fF on each node. signoff's row
       buffer_toggle holds the drawn cell's extraction at typ, slow and
       fast, and ``make buffer-extracted`` runs it at slow_cold, where the
       least margin is 57 mV at slow (doc/clock_buffer.rst).
   * - D8
     - A transient of tens of ns holds no 1 MHz flicker, and the tail's
       1/f noise alone would leave the pn figure about 4.7 dB low.
     - medium
     - pn.l1m_dbc adds the flicker terms of the tail and the pair to the
       transient's white figure. The tail's length is 0.5 um for its
       flicker noise.
     - The tail length is in ``design/dco_core.yaml``. The pn bench is not
       built yet. Pending ``unbuilt:bench_pn`` and
       ``unbuilt:pn_tail_pushing``.
   * - D9
     - The budget's -113 dBc/Hz came from an amplitude that the stress
       limit forbids.
     - low
     - The budget is worked again at the amplitude of the chosen means.
     - The core's hand equations give -114.8 dBc/Hz by Leeson at typ with
       every unit on, at the regulated joint and a noise factor of 2
       (doc/core.rst). The pn bench is not built yet. Pending
       ``dco:spec:pn_1mhz``.
   * - D10
     - IBIAS through an rppd spreads by 26 % over the resistor corners and
       temperature, more than the joint's window, and at 0.98 V the joint
       fell to 0.900 V at ss, res_bcs and 125 C.
     - high
     - The reference is an rppd drop on a replica of the tail's device, so
       the joint follows the NMOS threshold and only the drop, a quarter of
       the joint, spreads with the rppd.
     - ``make regulator-report``, run outside CI, put the joint at 0.843 to
       1.094 V over the corners, the crossings and every pairing of the
       MOS and RES corners at -40 C and 125 C, inside the windows that the
       report derives (doc/tap_regulator.rst).
   * - D11
     - At slow the target lies near VDD, so the regulator runs in dropout,
       and slow and cold is as severe as fast for stress.
     - medium
     - The pass device is sized for dropout with the amplifier's output
       floor, and the bench prints the joint and the pass gate.
     - At slow the joint is 0.988 to 1.023 V over the loads with 0.092 V
       of dropout at 2 mA (``make regulator``). The hand equations keep the
       tail 72 mV over its Vdsat at slow and put the largest device voltage
       at slow_cold at 1.35 V (doc/core.rst).
   * - D12
     - With the joint discharged and the amplifier saturated when EN
       rises, the pass device could bring the joint to VDD in about 0.1 ns.
     - medium
     - The compensation capacitor and the amplifier's output current bound
       the joint's rise to about 43 mV/ns.
     - The regulator's bench measures at most 11.6 mV of overshoot after EN
       at the corners and crossings. The osc bench's stress figure covers
       the whole transient from EN low and gives 1.567 V at worst on the
       schematic (doc/osc_bench.rst). Pending ``dco:spec:device_stress``.
   * - D13
     - The drawn banks, gm cell and fine bank hold about 230 fF across P
       and N where the hand equations had 30 fF, and the all-off code
       falls to 4.84 GHz at typ.
     - high
     - The hand equations read every drawn cell's extraction
       (``python3 -m rosctank.drawn``, held equal to
       ``design/drawn_figures.yaml`` by ``make drawn`` in CI) and the
       line's effective inductance and resistance.
     - ``tests/test_core_design.py`` holds the resulting misses and checks
       that the window with the first drawing finds no diameter. The drawn
       cells sum to 227.8 fF, and with the tank's rails and the line the
       all-off code lies at 4.47 to 4.55 GHz (doc/core.rst). Pending
       ``miss:core_coverage_drawn``.
   * - D14
     - The cells' own excess nearly fills the budget, so no drawing of the
       rails alone meets the range.
     - high
     - A study of the MSB unit, the tank and the floorplan by the hand
       equations, with the wiring summed before it is drawn.
     - Not run yet. The line model that the study needs is in place
       (doc/line.rst). Pending ``miss:core_coverage_drawn``.
   * - D15
     - The tank's rails and the line take Rp that the swing margin at slow
       does not hold.
     - high
     - The hand equations charge the AC resistance of the tank's rails as
       R w^2 C^2 and the line's as the integral of R' w^2 C_beyond^2, with
       the skin effect at f0 and the corner's temperature.
     - ``tests/test_core.py`` holds both terms against a hand value. On
       the drawn basis they put 0.80 mS across the tank at slow, and the
       swing there falls to 0.454 Vpp (doc/core.rst). Pending
       ``miss:core_swing_slow`` and ``miss:core_startup_slow``.
   * - D16
     - R extraction of the whole core makes its benches many times slower
       than CI allows.
     - medium
     - R on the tank's rails and the line only, reduced to a ladder of a
       few sections, and C on the rest.
     - ``rosctank.line`` writes the ladder, and one ngspice run of it
       matched its R and L (doc/line.rst). The core is not drawn yet.
       Pending ``unbuilt:dco_core``.
   * - D17
     - The rail-inductance tool fits only stacked rails.
     - medium
     - A side-by-side formula from the mean distance of two coplanar
       strips, and the effective inductance of the line with a 30 % band.
     - ``tests/test_line.py`` sets both formulas against a sum over a mesh
       of filaments and the side-by-side pair against conformal mapping
       (doc/line.rst). The core's coverage rule takes the band at every
       point (doc/core.rst).
