gm cell
=======

``gm_cell`` is the active part of the DCO core: the NMOS cross pair, the
NMOS tail, the tail's mirror diode and the rppd and cap_cmim low-pass
between the diode and the tail gate. It sits at the far end of the banks
from the inductors, as in the reference paper (Proposed DCO Design), and its
drains leave on the side that faces the banks. The sizes are those of
``design/dco_core.yaml`` (sections pair, tail and filter), where the reason
for each is given. ``python3 -m rosctank.gmcell`` writes
``build/schematic/gm_cell.spice`` from ``templates/gm_cell.spice.j2``, and
``layout/draw layout/gm_cell.py -rd out=build/gds/gm_cell.gds`` draws the
layout from the same file.

The design
----------

IBIAS flows into a diode-connected sg13_lv_nmos of 2 um by 0.5 um. The tail
is 35 copies of that diode in one device of 35 fingers, so 50 uA sets
1.75 mA by the ratio, and less at the balance point (doc/core.rst). The
tail gate is fed from the diode through 0.5 um of rppd in eight 50 um
segments, about 210 kOhm, and held by a 50 um square cap_cmim to VSS, which
puts the pole near 200 kHz (review case D2). The cell has no enable. EN
switches the centre-tap regulator instead, so the mirror and its filter stay
biased while EN is low, and start-up does not wait for the filter to charge
(review case D6).

The cross pair is two sg13_lv_nmos of 64 um in 16 fingers of 4 um at
L = 0.13 um. XPAIR_P has its drain on OUTP and its gate on OUTN, XPAIR_N the
reverse, and both sources are on the tail's drain. The instance names and
sizes are those of the dco_core schematic, which still holds these devices
flat.

.. list-table:: Devices of gm_cell
   :header-rows: 1

   * - Instance
     - Device
     - Size
     - Nodes
   * - XPAIR_P, XPAIR_N
     - sg13_lv_nmos
     - w = 64 um, l = 0.13 um, ng = 16
     - drain on OUTP (OUTN), gate on OUTN (OUTP), source on TAIL
   * - XTAIL
     - sg13_lv_nmos
     - w = 70 um, l = 0.5 um, ng = 35
     - TAIL, TAIL_GATE, VSS
   * - XDIODE
     - sg13_lv_nmos
     - w = 2 um, l = 0.5 um, ng = 1
     - IBIAS, IBIAS, VSS
   * - XFILTER_R
     - rppd
     - w = 0.5 um, l = 50 um, b = 7
     - IBIAS to TAIL_GATE
   * - XFILTER_C
     - cap_cmim
     - w = l = 50 um
     - TAIL_GATE to VSS

Ports
-----

.. list-table:: Ports of gm_cell
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Description
   * - OUTP
     - inout
     - TopMetal1
     - tank node, drain of XPAIR_P and gate of XPAIR_N
   * - OUTN
     - inout
     - TopMetal1
     - tank node, drain of XPAIR_N and gate of XPAIR_P
   * - IBIAS
     - input
     - Metal1
     - reference current into the mirror diode, 50 uA nominal
   * - VSS
     - supply
     - Metal1
     - ground, the sources of the tail and the diode and the substrate ties

Layout
------

The pair is one row of the kit's nmos PCell with 34 fingers of 4 um, 32 for
the pair and one dummy at each end. Each drain strip is shared by two fingers
of one side, and the 16 drain strips run in the common-centroid order
P N N P, four times over, so both sides have their centroid at the middle of
the row. The odd strips are the tail. The dummies' gates are tied to their
outer strips, which are also the tail, so every terminal of a dummy is on
one net and lvs drops them. XPAIR_P's gates rise to a contacted poly bar
above the row, with a Metal1 strap on it, and XPAIR_N's gates fall to a
second bar below. Three Metal2 buses cross the fingers, OUTN low, TAIL in
the middle and OUTP high, each with a via on its own strips only. Nine
Metal3 columns join them: three take OUTP from the lower gate bar and the
OUTP bus up to the ports, three take OUTN from its bus and the upper gate
bar up to the ports, and three take the tail bus down to the tail row.

The ports lie along the top edge, above the upper gate bar, so the drains
leave on the side that faces the banks. OUTP and OUTN are two TopMetal1
plates side by side, 8 um wide and 3 um high with 1.64 um between them,
each over a Metal5 plate with a field of TopVia1 cuts and fed by a Metal4
bar that collects its columns.

The tail row lies below the pair, centred under it. It is one row of 37
fingers of 2 um at L = 0.5 um, the 35 of the tail between two dummies, with
the tail's gates joined by a poly bar and a Metal1 strap above the fingers,
its drains on a Metal2 bus across the middle and its sources run down to a
VSS rail on Metal1. Each dummy takes the net of the strip it shares with the
tail, VSS at the left and the tail at the right, and has its gate tied to
both of its strips. The mirror diode stands at the right end of the row at
the same height and length, as the middle finger of three, with a dummy on
VSS at its left and one on IBIAS at its right. Its gate pad is joined to its
drain. Every dummy has drain, gate and source on one net, so lvs drops it.
A ptap1 sits on the VSS rail every 2.4 um, which keeps every NMOS of the cell
within the 20 um of LU.b.
The cap_cmim lies under the rail, with its bottom plate raised on Metal5
to via stacks on the rail, and the rppd stands at its right with both ends
up. The top plate leaves on TopMetal1 to a landing right of the bottom
plate, and two Metal2 routes under the rail join the rppd's ends, one with
the landing to the tail gate strap and one to the diode.

The cell is 58.89 um wide and 69.35 um high. signoff gives
gm_cell.area_um2 = 4084.0 and gm_cell.wiring_fF = 106.19, which counts every
pair of nets.

Measurements
------------

The gm bench, ``python3 -m rosctank.gmbench``, holds OUTP and OUTN at the
joint's DC level with two sources and feeds IBIAS with 50 uA from a supply
of its own. An operating point gives the current into both tank nodes,
which is the tail current, and the drain current, gm and gds of every
finger. The bench finds each finger's role from its terminals (a gate on one
tank node and the other tank node on its drain or source is the pair, a gate
on IBIAS is the diode, a drain or source on the pair's common node and the
other on VSS is the tail) and sums them, so the same bench reads the
schematic's two pair devices and the extracted netlist's 32 fingers. Fingers
with drain, gate and source on one net are dummies and are left out. An AC
run at 4.9 GHz then drives OUTP and OUTN in antiphase with 1 V between them
and reads the differential admittance, half the difference of the two
nodes' currents. Its real part is the pair's conductance across the tank,
(gds - gm) / 2, and its imaginary part over 2 pi f the differential
capacitance. The joint's level is 0.952 V, the joint's average in the osc
bench on the dco_core schematic at typ with every unit on
(doc/osc_bench.rst), and ``--joint-v`` sets another.

The hand figures are those of ``rosctank.core``'s balance point with the
tank nodes at the same 0.952 V and no drop across the spirals. The bench
fails when the tail current lies more than 10 % from them, gm more than
15 %, or the schematic's capacitance more than 20 %, and when the tail's
fingers carry a current more than 1 % from the current at the ports, which
finds a finger that was given no role. The hand equations leave the wiring
out, so the extracted capacitance is compared with the schematic's and with
the wiring capacitors of the extracted netlist. A capacitor across OUTP and
OUTN counts whole, and one from either node to another net counts a
quarter, since the other nets stand still in the differential mode.

These figures were made at typ by these commands, the sign-off on a copy of
``signoff/dco.toml`` with the cell added (``build/dco_gm.toml``).

::

    python3 -m rosctank.gmcell
    layout/draw layout/gm_cell.py -rd out=build/gds/gm_cell.gds
    signoff run build/dco_gm.toml --only drc,lvs,pex -j 1
    python3 -m rosctank.gmbench --corner typ --extracted build/signoff/dco_gm/netlists/gm_cell.spice

.. list-table:: gm_cell at the balance point, typ, OUTP and OUTN at 0.952 V, IBIAS 50 uA
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
     - Hand equations
   * - tail current (mA)
     - 1.642
     - 1.642
     - 1.670
   * - gm of one pair device (mS)
     - 9.581
     - 9.581
     - 9.974
   * - gds of one pair device (mS)
     - 0.638
     - 0.638
     - 0.599
   * - pair conductance across the tank (mS)
     - -4.463
     - -4.462
     -
   * - differential capacitance (fF)
     - 87.71
     - 107.19
     - 87.74
   * - of which wiring (fF)
     -
     - 14.44
     -
   * - tail node (V)
     - 0.372
     - 0.372
     - 0.407
   * - tail gate (V)
     - 0.564
     - 0.564
     -
   * - tail Vds over Vdsat (mV)
     - 120.5
     - 120.5
     - 115.1

The tail current lies 1.7 % and gm 3.9 % under the hand equations, and the
schematic's capacitance within 0.1 % of them. The pair's conductance across
the tank repeats (gds - gm) / 2 from the operating point within 0.2 %,
which checks the sign and the factor of the AC drive. Extraction holds
capacitance only, so the DC figures of the extracted cell equal the
schematic's. Its differential capacitance is 19.49 fF above the schematic's,
of which the wiring capacitors account for 14.44 fF. The remaining 5.05 fF
lie in the devices, whose model differs between the two netlists in two
ways. Magic writes each of the 32 fingers as a device of its own with its
drain and source area and perimeter (0.76 um2 and 4.38 um), which add up to
the schematic's drain figures on each side (12.16 um2 and 70.08 um). Magic
also sets pre_layout=0, with which the kit's model shortens the gate overlap
by 9 nm, since extraction is meant to add the fringe instead. Four probes
with the gm bench on edited copies of the schematic
(``python3 -m rosctank.gmbench --corner typ --schematic COPY``), which are
not kept, part the two effects. Each side was written either as one device
of 16 fingers or as 16 devices of one finger with the kit's own diffusion
figures, with or without pre_layout=0.

.. list-table:: Differential capacitance of the pair in probes of the schematic, typ
   :header-rows: 1

   * - Pair devices
     - pre_layout=1 (fF)
     - pre_layout=0 (fF)
   * - two devices of 16 fingers
     - 87.71
     - 62.56
   * - 32 devices of one finger
     - 122.22
     - 97.08

The extracted devices' 92.76 fF lie 4.3 fF under the 32 lone fingers with
pre_layout=0, and each extracted finger carries the smaller share of a
shared strip (0.76 um2 against a lone finger's 1.36 um2). The two devices
of 16 fingers with pre_layout=0 hold the same drain diffusion as the extracted
fingers and 30 fF less, so most of the spread comes with the number of
devices, not with the diffusion. It was not traced into the model's terms.
gm was 9.581 mS in every probe. The hand equations' tables are swept with
the kit's default, pre_layout=1, on the pair's own device of 16 fingers,
which is the first row's left column.

The same bench ran at slow and fast with the joint at the osc bench's
averages there, 0.977 and 0.850 V, and passed its checks at both.

::

    python3 -m rosctank.gmbench --corner slow --joint-v 0.977 --extracted build/signoff/dco_gm/netlists/gm_cell.spice
    python3 -m rosctank.gmbench --corner fast --joint-v 0.850 --extracted build/signoff/dco_gm/netlists/gm_cell.spice

.. list-table:: gm_cell at slow and fast, schematic, extracted and hand equations
   :header-rows: 1

   * - Figure
     - slow
     - fast
   * - tail current (mA)
     - 1.633, 1.633, 1.662
     - 1.606, 1.606, 1.634
   * - gm of one pair device (mS)
     - 8.523, 8.523, 8.851
     - 10.194, 10.194, 10.537
   * - differential capacitance (fF)
     - 83.32, 104.35, 83.76
     - 92.81, 110.54, 92.46
   * - tail Vds over Vdsat (mV)
     - 71.5, 71.5, 43.4
     - 84.5, 84.5, 85.6

The hand equations take the tail's saturation voltage as 2 ID / gm and the
bench takes the model's own (vdss), so the two headrooms are not the same
figure. They differ most at slow.

Not run
-------

The bench ran at typ, slow and fast only, with the tank nodes at a fixed
DC level. The crossings, the joint that the regulator holds
at the core's own current, the pair's large-signal response, mismatch
between the two sides and wire resistance (pex extracts capacitance only)
were not measured on this cell. The diode has an active area of its own
beside the tail row, so its diffusion is shorter than that of the tail's
fingers, and the mirror ratio was not measured under mismatch. Only drc, lvs
and pex of signoff ran on the cell. No fault is planted in it. The dco_core
schematic and its benches still hold the pair, the tail and the filter flat,
and do not use this cell.
