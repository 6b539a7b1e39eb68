# Bank unit layouts

`units.py` draws the three bank unit cells on IHP SG13G2 with the kit's PCells from the SG13_dev library. Every size is read from `design/units.yaml`, so the layout follows the schematics that `rosctank.netlist` writes from the same file. The routing, the gate bars and the port labels are drawn by the script itself.

## Cells

The MSB and LSB units share one floorplan. The two rppd blocking resistors stand at the left and right edges, turned so that both ends of each lie at the top. The two cap_cmim sit side by side between them, and the switch sits centred below the capacitors with its gates joined by a poly bar along the top of the fingers. The sources are collected on Metal2 across the top of the fingers and the drains on Metal2 below them. Each bus rises on Metal3 to a via stack in the margin of its capacitor's Metal5 plate. The inner resistor ends reach the outer top corners of the plates on Metal2, and BIAS runs on Metal3 along the top edge. A ptap1 beside the switch ties the substrate to VSS.

The fine unit holds its two minimum devices side by side. Each gate is lengthened into a contacted poly pad with a via stack up to Metal5. One Metal1 bar below the channels joins every source and drain on BITN, and a ptap1 at the right ties the substrate to VSS.

## Ports

All port labels are texts on the metal's text purpose (datatype 25) over a pin shape (datatype 2), placed in the top cell.

| cell | port | metal | where |
| --- | --- | --- | --- |
| msb_unit, lsb_unit | P, N | TopMetal1 | top plate of each capacitor |
| msb_unit, lsb_unit | BIT | Metal1 | gate bar |
| msb_unit, lsb_unit | BIAS | Metal3 | bus along the top edge |
| msb_unit, lsb_unit | VSS | Metal1 | ptap1 |
| fine_unit | P, N | Metal5 | top of each gate stack |
| fine_unit | BITN | Metal1 | bar below the channels |
| fine_unit | VSS | Metal1 | ptap1 |

## Building

`make layouts` runs the script once for each cell with the kit's KLayout folder on `KLAYOUT_PATH`.

```
klayout -zz -r layout/units.py -rd cell=msb_unit -rd out=build/gds/msb_unit.gds
```

An optional `-rd design=PATH` reads another design file. The script exits with status 1 and a one-line message for an unknown cell, a missing or unreadable design file, a resistor with an even number of bends, or a switch finger that the kit's PCell would draw without contacts.

## Checks

`signoff run signoff/dco.toml --only drc,lvs,pex` checks the cells against the kit's DRC decks, matches them with Magic and netgen, and extracts the wiring capacitance. The LSB capacitor must be at least 1.30 um2 in area (MIM.f), which a 1.14 um square misses, so the design file gives it a 1.145 um side.
