DCO core datasheet
==================

Inductor model
--------------

The tank of ``dco_core`` is two of the kit's inductor2 spirals in series
between OUTP and OUTN, with their joint on the regulated centre tap. The kit has no simulation
model for inductor2, so the project supplies the subcircuit ``inductor2`` in
``models/inductor2.spice``, and ``[spice] include`` in ``signoff/dco.toml``
adds it to every simulation. The file is written by
``python3 -m rosctank.inductor model`` from ``templates/inductor2.spice.j2``
and the design frequency in ``design/tank.yaml``. ``make model`` writes it
again to ``build/models/inductor2.spice``, and sign-off holds the two copies
equal.

Terminals and parameters
~~~~~~~~~~~~~~~~~~~~~~~~

The subcircuit has the terminals and parameters that the kit's LVS extracts
from a drawn inductor2, as in ``XL1 A B SUB inductor2 w=6u s=2.1u d=80u nr_r=2``.
Every parameter must be given, and an instance that leaves one out stops
ngspice.

.. list-table:: Terminals and parameters of inductor2
   :header-rows: 1

   * - Name
     - Kind
     - Meaning
     - Range
   * - LA, LB
     - terminal
     - the two ports of the spiral
     -
   * - SUB
     - terminal
     - the substrate under the spiral
     -
   * - w
     - parameter
     - width of the TopMetal2 trace
     - at least 2 um
   * - s
     - parameter
     - space between turns
     - at least 2.1 um and at most 3 w
   * - d
     - parameter
     - width across the flats of the innermost octagon, inside the trace
     - at least the PCell's minimum for w, s and nr_r
   * - nr_r
     - parameter
     - number of turns
     - a whole number of at least 1

The PCell draws a d below its minimum at the minimum, without a warning.
``rosctank.inductor`` therefore refuses such a d, and with it a turn count
for which d is too small. At w = 6 um and s = 2.1 um the minimum d is
34.08 um for one turn, 58.82 um for two turns and 97.82 um for three or
more.

Model
~~~~~

The model is a lumped pi. Half the series resistance, the inductance and the
other half of the resistance run from LA to LB, and each port has half the
oxide capacitance to SUB. Every element is an expression of w, s, d and
nr_r inside the subcircuit, so one model serves any legal geometry. No field
solver is used.

The inductance is the modified Wheeler expression for an octagonal spiral
(Mohan et al.), L = 2.25 mu0 n^2 d_avg / (1 + 3.55 rho). Here n is nr_r, the
outer diameter is d_out = d + 2 n w + 2 (n - 1) s, d_avg = (d + d_out) / 2 and
rho = (d_out - d) / (d_out + d). The trace is n octagons of mean width d_avg
across the flats, so its length is 8 tan(pi/8) n d_avg.

The series resistance is that of the trace in TopMetal2, at the target
sheet resistance of 11 mOhm/sq and the thickness of 3 um given in the SG13G2
Process Specification. The resistivity follows the temperature with the
specification's coefficient of 3800 ppm/K about 27 C, through ngspice's
temper. The skin depth delta = sqrt(resistivity / (pi f mu0)) is taken at
the design frequency f of 4.9 GHz, and the current is taken to crowd to both
broad faces of the trace, so the conducting thickness is
2 delta (1 - exp(-t / (2 delta))). The resulting resistance is used in every
analysis, so the DC drop of the model exceeds that of the trace.

The oxide capacitance is the area of the trace over 11.21 um of oxide of
relative permittivity 4.1. That thickness is the sum of every layer below
TopMetal2 in the process specification, because the PCell blocks metal fill
and active area under the spiral.

The model leaves out substrate loss, the coupling between the two spirals of
the tank and the inductance of the rails that join them to the core. It also
leaves out the PCell's feed lines and TopMetal1 crossings, the capacitance
between turns and the proximity effect. The sheet resistance is the target
at every corner, so only the temperature moves it, although the
specification allows 7.5 to 14.5 mOhm/sq.

Figures
~~~~~~~

The table gives one spiral of the geometry of ``design/tank.yaml``
(w = 10 um, s = 2.1 um, d = 107 um, nr_r = 2) at 4.9 GHz. Rp is Q w L of the
two spirals in series, the parallel resistance that the inductors present
across the differential tank. The figures were made by
``python3 -m rosctank.inductor figures``.

.. list-table:: One spiral at 4.9 GHz
   :header-rows: 1

   * - Corner
     - Temperature
     - L (nH)
     - R at 4.9 GHz (Ohm)
     - R at DC (Ohm)
     - Q
     - Rp of the pair (Ohm)
   * - typ
     - 27 C
     - 0.908
     - 1.583
     - 0.941
     - 17.66
     - 988
   * - slow
     - 125 C
     - 0.908
     - 2.027
     - 1.292
     - 13.80
     - 772
   * - fast
     - -40 C
     - 0.908
     - 1.269
     - 0.702
     - 22.04
     - 1232

The skin depth is 1.31 um at 27 C, and each port carries 13.85 fF to the
substrate. The model's Q rises with the track's width because it holds no
substrate or current-crowding loss, so the Q of this 10 um track is less
certain than that of a narrow one. The core's hand equations hold swing and
start-up at slow with Q 20 % below the model's for that reason.

Checks
~~~~~~

``python3 -m rosctank.inductor check`` compares the model with independent
figures at the design's geometry, and exits with status 1 when one lies
outside its tolerance. The simulated figures come from an ngspice AC run of
one subcircuit at 4.9 GHz at the three corner temperatures, with LB and SUB
grounded so that the current in LB is that of the series branch.

.. list-table:: Cross-checks of the inductor model
   :header-rows: 1

   * - Figure
     - Model
     - Reference
     - Difference
     - Tolerance
   * - L against the current-sheet expression of Mohan et al.
     - 0.9082 nH
     - 0.9024 nH
     - 0.65 %
     - 3 %
   * - DC resistance against the trace's length, turn by turn, times 11 mOhm/sq over w
     - 0.9412 Ohm
     - 0.9412 Ohm
     - below 0.001 %
     - 1 %
   * - L at the PCell's defaults (w = 2 um, s = 2.1 um, d = 15.48 um, nr_r = 1) against the PCell's lEstim
     - 35.15 pH
     - 33.30 pH
     - 5.5 %
     - 10 %
   * - L, Q and port capacitance from ngspice against the tool, at typ, slow and fast
     - as the tool
     -
     - below 0.001 %
     - 1 %

``python3 -m rosctank.equations tank`` simulates the two subcircuits in
series, with their joint at a VDD source, their substrate grounded and a
bench capacitance across P and N that resonates the two spirals at 4.9 GHz,
580.8 fF for this geometry, and takes the resonance from the peak of the
differential impedance. The hand value is 1/(2 pi sqrt(L C)) for the two
spirals in series and the bench capacitance plus a quarter of one spiral's
oxide capacitance, 587.8 fF in all. The hand Rp is Q w L at that resonance,
with Q taken as w L / R, because the model fixes R at the design frequency.
At typ the simulated resonance is 4.8710 GHz against 4.8710 GHz by hand,
within the tolerance of 1 %. The peak impedance is 977.8 Ohm against the
hand Rp of 976.2 Ohm, within its tolerance of 2 %, because a loss in series
with the inductance raises the peak above Q w L by a factor of about
1 + 1/Q^2.

The same bench was run once at the four crossings of ``spec.yaml`` with
``python3 -m rosctank.equations tank --corner NAME``. The model depends on
temperature alone, so the crossings at 125 C gave a peak impedance of
764.5 Ohm and those at -40 C gave 1219.2 Ohm, and both checks held at each.

Tank cell
---------

The cell ``tank`` holds the two spirals of ``design/tank.yaml`` side by
side, with their joint on the port VDD in the gap between them. The core
ties that port to its regulated centre tap. The cell is 456.48 um by
221.24 um. The rails run from
the gap as a stacked pair, P on TopMetal2 over N on TopMetal1, each 10 um
wide, and end below the spirals, where the banks and the gm cell will join
them. The layout is drawn by ``layout/tank.py`` and its floorplan is
described in ``layout/README.md``.

.. list-table:: Ports of the tank cell
   :header-rows: 1

   * - Port
     - Metal
     - Description
   * - P, N
     - TopMetal2, TopMetal1
     - tank nodes at the foot of the rails
   * - VDD
     - TopMetal1
     - joint of the two spirals
   * - VSS
     - Metal1
     - substrate tie, the spirals' third terminal

Magic can't extract an inductor2, so sign-off simulates the project's own
extraction, written by ``python3 -m rosctank.extract``. It removes each
spiral but for the metal under its pins, extracts the wiring capacitance of
the rest with Magic and the kit's technology file, and puts the two
inductor2 devices back on the nets of their pins. It holds capacitance only.
Magic's resistance extraction (``extract do resistance``, ``extresist all``
and ``ext2spice extresist on`` with the kit's magicrc) runs to its end on
the abstracted cell but splits none of its four nets, because it only works
on nets that reach a device and the abstracted cell holds none. That gap is
listed in ``signoff/pending``.

The extraction is R and C only, so the loop inductance of the rails is
estimated from the drawn geometry by ``make rail``, as the partial-inductance
loop of two stacked strips. The feeds and the VDD joint in the gap are not
counted.

.. list-table:: Rail loop inductance of the tank
   :header-rows: 1

   * - Figure
     - Value
   * - rail length
     - 114.57 um
   * - rail width
     - 10 um
   * - rail gap
     - 2.8 um
   * - loop inductance
     - 36.93 pH
   * - frequency shift at 4.9 GHz with the tank's 1.816 nH
     - -49.06 MHz

The tuning range must keep a coverage margin of at least twice this shift
at both ends. The core's hand equations hold that margin at the shift of
each end code's own frequency (Core hand equations below), and the tune
bench, which is not built yet, will judge it in simulation.

Fine bank cell
--------------

The cell ``fine_bank`` holds the 255 switched fine units of row 6 and one
dummy in a 16 by 16 array, ringed by one row of dummy units on VSS. Bit k
drives 2^k units through its own inverter from VDD, and a high FINE bit
pulls its BITN net low and adds the units' capacitance across P and N. The
units of each bit are spread over the array by the bit map of
``design/fine_bank.yaml`` (``design/fine_bank_map.txt``), so that every bit
from 1 to 7 has its centroid on the array's centre. The schematic is
written by ``python3 -m rosctank.finebank`` and the layout by
``layout/fine_bank.py``. The cell is 82.9 um by 111.4 um, 9,237.5 um2 in
signoff's figures, and is clean in signoff's drc, lvs and pex.

.. list-table:: Ports of the fine bank cell
   :header-rows: 1

   * - Port
     - Metal
     - Description
   * - P, N
     - TopMetal1
     - tank nodes, on buses above and below the array
   * - FINE0 to FINE7
     - Metal1
     - fine code, inputs of the bit inverters
   * - VDD
     - Metal1
     - supply of the inverters and BITN of the dummy
   * - VSS
     - Metal1
     - ground, substrate ties and ring dummies

P and N reach the units' gates on Metal5 rails between the columns, which
join TopMetal1 buses above and below the array. Each bit's BITN runs on
Metal2 tracks below each row of units and on a Metal3 trunk to the left of
the array, down to its inverter in the row below the array. The inverters'
sizes are those of ``fine_drivers`` in ``design/dco_core.yaml``, from one
1 um NMOS finger for bit 0 to 32 for bit 7 (doc/fine_bench.rst, Bit
drivers).

Magic puts 1,030 fF of wiring capacitance on the extracted bank, of which
411 fF lies on BITN7, 155 fF on N and 142 fF on P. With the fine bench's
drive at typ and no mismatch, C(0) across P and N is 114.8 fF, the mean
step 36.77 aF and every carry step lies within 0.997 and 1.001 mean steps.
Under mismatch the bank misses row 6, with 12 of 30 samples within 0.5 to
1.5 mean steps, and the row is out of reach with this bank plan
(doc/fine_bank_report.rst).
