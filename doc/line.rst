Rail line
=========

The tank's rails run from the two inductor2 spirals through the MSB, LSB and
fine banks to the gm cell at the far end. Today they are a stacked pair, P on
TopMetal2 over N on TopMetal1, 10 um wide. The next floorplan folds the banks
into rows on both sides of one rail pair, with P and N side by side on
TopMetal2 and no part of either rail over the other metal. The pair's
capacitance across P and N, its loop inductance and its AC resistance all
move the tuning window (design review, D13 to D17).

``rosctank.line`` gives these figures per um of a rail pair from its
cross-section, and from them the inductance and the loss that a loaded line
adds to the tank. It also writes the line as a lumped ladder for the benches.
``rosctank.railinductance`` reads a stacked or a side-by-side pair from a
layout and gives its loop inductance.

Cross-section
-------------

Every height and thickness is read from the kit's cross-section script,
``libs.tech/klayout/tech/xsect/sg13g2_for_EM.xs`` under
``$PDK_ROOT/ihp-sg13g2``. A script that lacks one of them, or gives it as
anything but a positive number, is refused.

.. list-table:: Cross-section of the rails
   :header-rows: 1

   * - Quantity
     - Value
     - Source
   * - bottom of TopMetal1 over the substrate
     - 6.43 um
     - sum of the script's steps ``t_activ`` to ``t_topvia1``
   * - TopMetal1 thickness
     - 2.0 um
     - ``t_tm1``
   * - oxide between TopMetal1 and TopMetal2
     - 2.8 um
     - ``t_topvia2``
   * - bottom of TopMetal2 over the substrate
     - 11.23 um
     - the above added
   * - TopMetal2 thickness
     - 3.0 um
     - ``t_tm2``
   * - passivation oxide, on top and on the sides
     - 1.5 um and 0.6 um
     - ``t_passi1`` and its ``deposit``
   * - passivation nitride, on top and on the sides
     - 0.4 um and 0.4 um
     - ``t_passi2`` and its ``deposit``
   * - relative permittivity of the oxide
     - 4.1
     - ``rosctank.inductor.OXIDE_PERMITTIVITY``, the same as every oxide of
       the kit's ``libs.tech/parasitics/itf/sg13g2_typ.itf``
   * - relative permittivity of the nitride
     - 6.6
     - ``nitTop`` of ``sg13g2_typ.itf``
   * - TopMetal2 sheet resistance
     - 11 mOhm/sq
     - ``rosctank.inductor.SHEET_OHM``
   * - TopMetal1 sheet resistance
     - 18 mOhm/sq
     - ``rosctank.bankbench.SHEET_MOHM``
   * - temperature coefficient of both metals
     - 3800 ppm/K from 27 C
     - ``rosctank.inductor.TC1_PER_K``

Figures of a pair
-----------------

Capacitance
~~~~~~~~~~~

The capacitance across P and N comes from a finite-volume solve of Laplace's
equation over the cross-section, with P at +1/2 V and N at -1/2 V. The
substrate's surface is a grounded plane, as in the kit's extraction, so each
strip's capacitance to the substrate counts in series across the pair.
Everything below the bottom of TopMetal2 is oxide, as in the inductor's
model. Over it the passivation's oxide and nitride follow the TopMetal2
strips with the script's side thicknesses, so a gap wider than 2 um keeps a
slot of air between its walls, and above the nitride is air. The grid is
0.25 um, or an eighth of the gap or width where that is smaller, and grows
by a quarter per cell beyond 10 um from the strips out to 200 um. Halving
the grid lowered the capacitances of the table below by 0.2 to 0.6 %.

Loop inductance
~~~~~~~~~~~~~~~

The loop inductance is the sum of the two strips' partial self inductances
less twice their mutual inductance over the line's length, divided by that
length. Each self term is that of a straight rectangular bar (Grover,
Ruehli), and the mutual term is that of two filaments at the strips'
geometric mean distance. For a stacked pair that distance is the one of two
equal strips one over the other, their centres the oxide and half of each
metal apart. For a side-by-side pair of width w and gap g it is the one of
two coplanar strips edge to edge, with d = w + g::

   ln D = ((d + w)^2 ln(d + w) + g^2 ln g - 2 d^2 ln d) / (2 w^2) - 3/2

The formulas take the current as uniform over each strip, which gives the
low-frequency figure. Side-by-side strips narrower than their metal is
thick are refused. As wide as thick they stay within 8 % of a filament sum,
but 1 um strips are 16 % off. A line no longer than the strips' mean
distance is refused as well.

AC resistance
~~~~~~~~~~~~~

The loop resistance is that of both strips in series. Each strip carries its
current in an effective thickness 2 delta (1 - exp(-t / (2 delta))), the
form of the spirals' model, with the skin depth delta of its own metal at
the frequency and temperature. The figure equals the DC resistance at low
frequency and grows as the root of the frequency well above the skin
frequency. A frequency of zero gives the DC figure. The crowding of current
towards the facing edges of a side-by-side pair is not held, so the figure
is a lower bound there.

Characteristic impedance
~~~~~~~~~~~~~~~~~~~~~~~~

The impedance is the root of the loop inductance over the capacitance per
um.

Loaded line
-----------

A line is given as a list of sections from the spirals outwards, each with
its length, the capacitance that hangs at its far end and the capacitance
spread evenly along it. The rails' own capacitance is part of the spread.
C_beyond(x) is the capacitance beyond the point x, seen from the spirals.
The line adds to the spirals' inductance its effective inductance, the
integral of L' (C_beyond(x) / C_total)^2 dx. C_total is the line's own
capacitance, or the tank's whole capacitance when that is given, since
capacitance at the spirals draws no current through the line. The line's
resistance puts across the tank the conductance, the integral of
R' w^2 C_beyond(x)^2 dx, which is set beside the tank's 1/Rp. Within a
section C_beyond falls linearly, and both integrals are taken in closed
form.

With all the capacitance at the far end the effective inductance is that of
the whole line, and with it spread evenly it is a third of it.

For instance, a 200 um pair of 10 um strips 2 um apart with 3 fF/um of
units spread along it, 100 fF at its far end and 777 fF in the whole tank
adds 35.5 pH and 133.7 uS at 4.24 GHz and 125 C::

   python3 -m rosctank.line --arrangement side_by_side --width-um 10 --gap-um 2 \
       --length-um 200 --frequency-ghz 4.24 --temperature-c 125 \
       --hanging-ff-per-um 3 --far-ff 100 --total-ff 777

Ladder
------

The ladder writer gives a line of a few sections as a SPICE subcircuit with
the ports ``near_p near_n far_p far_n``, the near end at the spirals. Each
section holds its R and L in series, half in each rail. Its far-end
capacitance sits across the rails at its far node, and half of its spread
capacitance at each of its two nodes. The text begins with a title line, so
that it reads as a deck of its own or as an include. Three sections of an
evenly loaded line give 35/108 of its inductance as effective inductance,
against a third for the distributed line.

Command
-------

``python3 -m rosctank.line`` prints the figures of one pair as
``name = number``.

.. list-table:: Options of ``python3 -m rosctank.line``
   :header-rows: 1

   * - Option
     - Meaning
   * - ``--arrangement``
     - ``side_by_side`` or ``stacked``
   * - ``--width-um``
     - width of each strip
   * - ``--gap-um``
     - edge-to-edge gap of a side-by-side pair, not given for a stacked one
   * - ``--length-um``
     - length of the line
   * - ``--frequency-ghz``
     - frequency of the AC resistance and the conductance, 4.9 by default
   * - ``--temperature-c``
     - temperature of the resistance, 27 by default
   * - ``--far-ff``
     - capacitance at the far end, none by default
   * - ``--hanging-ff-per-um``
     - capacitance spread along the line beside the rails' own
   * - ``--total-ff``
     - the tank's whole capacitance, the line's own by default
   * - ``--ladder``, ``--sections``
     - file to write the ladder to, and its number of sections (3)
   * - ``--section``
     - another cross-section script

.. list-table:: Figures printed
   :header-rows: 1

   * - Name
     - Figure
   * - ``capacitance_ff_per_um``
     - capacitance across P and N per um
   * - ``inductance_ph_per_um``
     - loop inductance per um over the given length
   * - ``resistance_dc_mohm_per_um``, ``resistance_mohm_per_um``
     - loop resistance per um at DC and at the frequency
   * - ``impedance_ohm``
     - characteristic impedance
   * - ``line_capacitance_ff``, ``line_inductance_ph``, ``line_resistance_ohm``
     - the same over the whole line, the resistance at the frequency
   * - ``effective_inductance_ph``
     - effective inductance of the loaded line
   * - ``loss_conductance_us``
     - conductance across the tank from the line's resistance

Figures of today's rails and of 60 Ohm pairs
--------------------------------------------

The stacked row is the tank's rails of today, 114.57 um long as ``make
rail`` reads them. The side-by-side rows are 200 um lines of TopMetal2 near
60 Ohm. Each row was made by
``python3 -m rosctank.line --arrangement ARRANGEMENT --width-um W
[--gap-um G] --length-um L --frequency-ghz 4.9``, and the 125 C column by the
same command with ``--temperature-c 125``.

.. list-table:: Rail pairs at 4.9 GHz
   :header-rows: 1

   * - Pair
     - C' (fF/um)
     - L' (pH/um)
     - R' DC, 27 C (mOhm/um)
     - R' 4.9 GHz, 27 C (mOhm/um)
     - R' 4.9 GHz, 125 C (mOhm/um)
     - Z0 (Ohm)
     - Length (um)
     - C (fF)
     - L (pH)
     - R 4.9 GHz, 27 C (Ohm)
   * - stacked, 10 um
     - 0.2018
     - 0.3223
     - 2.900
     - 4.390
     - 5.692
     - 40.0
     - 114.57
     - 23.1
     - 36.9
     - 0.503
   * - side by side, 10 um, gap 2 um
     - 0.1438
     - 0.5241
     - 2.200
     - 3.700
     - 4.737
     - 60.4
     - 200
     - 28.8
     - 104.8
     - 0.740
   * - side by side, 20 um, gap 2.5 um
     - 0.1338
     - 0.5286
     - 1.100
     - 1.850
     - 2.369
     - 62.9
     - 200
     - 26.8
     - 105.7
     - 0.370
   * - side by side, 30 um, gap 3 um
     - 0.1374
     - 0.5220
     - 0.733
     - 1.233
     - 1.579
     - 61.6
     - 200
     - 27.5
     - 104.4
     - 0.247
   * - side by side, 40 um, gap 4 um
     - 0.1389
     - 0.5173
     - 0.550
     - 0.925
     - 1.184
     - 61.0
     - 200
     - 27.8
     - 103.4
     - 0.185

The stacked row's inductance is the 36.93 pH of ``make rail`` and of
``design/dco_core.yaml``. Its 23.1 fF compares with the 22 fF across P and N
that the tank cell's own extraction holds (``design/dco_core.yaml``).

Near 60 Ohm a side-by-side pair holds 0.13 to 0.15 fF/um and 0.52 pH/um, so a
200 um line holds 27 to 29 fF and 103 to 106 pH. Review cases D14 and D17
took 0.09 to 0.11 fF/um and about 75 pH for a line of about 205 um. The
3 um walls of TopMetal2, the passivation's nitride and the grounded substrate
raise the capacitance. Widening the strips and the gap together lowers the
resistance at almost the same capacitance and inductance.

Cross-checks
------------

Each kind of figure was compared once with a second method, in
``tests/test_line.py`` (``python3 -m pytest -q tests/test_rail.py
tests/test_line.py``).

.. list-table:: Cross-checks
   :header-rows: 1

   * - Figure
     - Model
     - Second method
     - Test's tolerance
   * - loop inductance, stacked, 10 um, 93.07 um
     - 29.74 pH
     - 29.62 pH, a sum over 200 filaments
     - 2 %
   * - loop inductance, side by side, 10 um, gap 4 um, 200 um
     - 118.01 pH
     - 118.31 pH, a sum over 200 filaments
     - 2 %
   * - field solve, thin strips of 10 um, gap 4 um, in vacuum
     - 18.91 pF/m
     - 17.87 pF/m, conformal mapping for strips of no thickness
     - 8 %
   * - capacitance, side by side, 10 um, gap 4 um
     - 0.0861 fF/um
     - 0.0889 fF/um, conformal mapping on the oxide with air above, the
       oxide-filled wall between the strips and the plates to the substrate
     - 25 %
   * - loop inductance per um, the same pair over 200 um
     - 0.590 pH/um
     - 0.622 pH/um, Z0 sqrt(eps_eff) / c by conformal mapping
     - 10 %
   * - effective inductance
     - the whole line and a third of it
     - capacitance at the far end and spread evenly, by hand
     - exact
   * - AC resistance
     - DC figure at 1 kHz, twice from 100 to 400 GHz
     - DC resistance and the root of the frequency
     - 0.1 % and 1 %

The conformal-mapping inductance leaves out the strips' thickness and puts
the current at their edges, as at high frequency. It lies 5 % above the
model's figure for uniform current.

Use in the hand equations
-------------------------

.. list-table:: Functions of ``rosctank.line``
   :header-rows: 1

   * - Function
     - Returns
   * - ``pair(arrangement, width_um, gap_um=None, section=None)``
     - a ``Pair`` read from the cross-section script
   * - ``capacitance_per_um(pair)``
     - C' in F/um
   * - ``inductance_per_um(pair, length_um)``
     - L' in H/um
   * - ``resistance_per_um(pair, frequency, temperature_c=27.0)``
     - R' of the loop in Ohm/um
   * - ``impedance(pair, length_um)``
     - Z0 in Ohm
   * - ``effective_inductance(sections, inductance_per_um_h, total_ff=None)``
     - the line's effective inductance in H
   * - ``loss_conductance(sections, resistance_per_um_ohm, frequency)``
     - the conductance across the tank in S
   * - ``split(sections, count)``, ``ladder(sections, inductance_per_um_h, resistance_per_um_ohm, name="line", title=None)``
     - sections cut into equal ones, and the ladder's SPICE text
   * - ``figures(pair, length_um, frequency, temperature_c=27.0, far_ff=0.0, hanging_ff_per_um=0.0, total_ff=None)``
     - the printed figures as a dictionary

A ``Section(length_um, far_ff=0.0, spread_ff_per_um=0.0)`` gives capacitances
in fF. A width, gap or length of zero or less, a negative capacitance, a line
with no capacitance and a tank capacitance below the line's own are refused
with an ``InputError``.
