# Layouts

`units.py` draws the three bank unit cells, `fine_bank.py` the fine bank, `bank.py` the MSB and LSB banks, `tank.py` the tank, `tap_regulator.py` the centre-tap regulator and `clock_buffer.py` the clock buffer, all on IHP SG13G2 with the kit's PCells from the SG13_dev library. Every size is read from a design file (`design/units.yaml`, `design/fine_bank.yaml`, `design/tank.yaml`, `design/tap_regulator.yaml`, `design/clock_buffer.yaml`), so each layout follows the schematic that `rosctank.netlist` writes from the same file. The routing, the gate bars and the port labels are drawn by the scripts themselves, with the shared drawing helpers of `sheet.py`. The fine unit is drawn by `fineunit.py`, which both `units.py` and `fine_bank.py` import.

## Cells

The MSB and LSB units share one floorplan. The two rppd blocking resistors stand at the left and right edges, turned so that both ends of each lie at the top. The two cap_cmim sit side by side between them, and the switch sits centred below the capacitors with its gates joined by a poly bar along the top of the fingers. The sources are collected on Metal2 across the top of the fingers and the drains on Metal2 below them. Each bus rises on Metal3 to a via stack in the margin of its capacitor's Metal5 plate. The inner resistor ends reach the outer top corners of the plates on Metal2, and BIAS runs on Metal3 along the top edge. A ptap1 beside the switch ties the substrate to VSS.

The fine unit holds its two minimum devices side by side. Each gate is lengthened into a contacted poly pad with a via stack up to Metal5. One Metal1 bar below the channels joins every source and drain on BITN, and a ptap1 at the right ties the substrate to VSS.

The fine bank holds 256 fine units in a 16 by 16 array inside one ring of dummy units. Each unit is the fine unit above without its labels, and every other column is mirrored so that the gates of one net in two neighbouring columns face the gap between them. That gap holds a Metal5 rail, so P and N rails alternate across the array 4.2 um apart, and short Metal5 stubs join each gate stack to its rail. The P rails rise to a TopMetal1 bus above the array and the N rails fall to one below it. A ring unit stops its gate stacks at Metal2 and ties its gates and BITN to its own ptap1, so every terminal is on VSS.

The bit of each cell comes from `python3 -m rosctank.finebank map` (committed as `design/fine_bank_map.txt`). Below each row of units runs one Metal2 track for each bit present in that row, and each unit drops a Metal1 stub from its BITN bar to its bit's track. The tracks end on Metal3 trunks at the left of the array, one for each bit and one for the dummy's VDD. The eight inverters stand in a row below the array, each a multi-finger NMOS under a multi-finger PMOS with the finger counts of `fine_drivers` in `design/dco_core.yaml`. Every gate finger runs from one device to the other, and one poly bar across the middle joins them to the input pad at the left. The drains of both devices rise and fall to one Metal1 bar across the middle, and each output rises from its first drain on Metal3 to a Metal2 step that crosses to its trunk. The sources run to the rails above and below. A ptap1 under the VSS rail and an ntap1 over the VDD rail repeat every 2.4 um along the row, with one buried layer under the whole row of ntap1. A Metal2 line through the ptap1 of every unit in a row carries VSS to a Metal3 trunk at the right, which falls to the inverters' VSS rail.

The gm cell holds the cross pair in one row of 34 fingers, 32 for the pair in the common-centroid order P N N P of their shared drain strips and a dummy at each end with every terminal on the tail. One side's gates rise to a poly bar above the row and the other's fall to one below, three Metal2 buses cross the fingers, and Metal3 columns carry OUTP and OUTN up to two TopMetal1 plates along the top edge, the side that faces the banks. The tail row and the mirror diode, each between two dummies, lie below the pair over a VSS rail with a ptap1 every 2.4 um, and the filter's cap_cmim and rppd lie under the rail (`doc/gm_cell.rst`).

The tank holds two inductor2 spirals side by side with the design file's w, s, d and turns. The gap between them holds the feeds and the VDD joint, and is 34 um wide for a 10 um track. The left spiral is turned a quarter turn and the right one is its mirror image, so that the leads of both face the gap between them at mid-height. The upper lead of each spiral joins the other across the gap on TopMetal1, and this joint is VDD. The lower lead of the left spiral rises through a 5 by 5 TopVia2 array to TopMetal2 and becomes P. The lower lead of the right spiral stays on TopMetal1 and becomes N. From the gap the two rails run down as a stacked pair, P on TopMetal2 over N on TopMetal1, each 10 um wide, and end 10 um below the spirals. The banks and the gm cell join the rails at that foot. A ptap1 beside the foot ties the substrate, which is the spirals' third terminal, to VSS. With the spirals of the design file (w = 10 um, d = 107 um) the cell is 456.48 um by 221.24 um.

The centre-tap regulator stands in two rows of devices with a routing channel between them, the PMOS row under the VDD rail and the NMOS row on the VSS rail, and its two cap_cmim at the right. Each block of a row is one kit PCell. The script joins the gate fingers with poly bars, the first gate net on a bar towards the channel and a second one on a bar towards the rail, and gathers every diffusion net but the supply on a Metal2 bar of its own between the block and the channel. Each net of the channel has one Metal4 track, which the NMOS row reaches on Metal3 and the PMOS row on Metal5. The amplifier's and the reference's matched pairs are each one row of fingers in ABBA order. The layout, its pairs and its sign-off figures are described in `doc/tap_regulator.rst`.

The clock buffer runs left to right in signal-flow order, with IN at the left end and CK at the right end of its chain of four stages. Each stage is a column of its two coupling cap_cmim, the PMOS gate's over the NMOS gate's, with the stage's inverter just right of it and the NMOS under the PMOS. The two capacitors meet at the height of the inverter's drain bar, and their Metal5 bottom plates form one plate on the driving node, which the previous stage's drain bar reaches through one via stack. Each top plate is brought out on a TopMetal1 tab to a TopVia1 beside the bottom plate, and a via stack drops from there to the contacted end of the gate's poly bar. The NMOS gate bar lies under the NMOS and the PMOS gate bar over the PMOS, and the sources cross them on Metal1 to the VSS rail under the inverters and the VDDB rail over them. Each PMOS stands in a well of its own with one ntap1, and each NMOS has a ptap1 in the VSS rail.

The bias networks lie above and below the chain, so that the gate and drain nodes keep short wiring. Over the VDDB rail stand each stage's PMOS gate resistor, with its end over the gate's landing, and its VBP filter resistor, which hangs from the VBP line on Metal3. Under the VSS rail hang the NMOS gate resistor, with its end under the gate's landing, and the output resistor, whose far end runs on Metal2 into the next stage's bottom plate. The filter capacitor sits over the coupling pair and the joint capacitor under it, each 3 um away because Metal5 sidewall capacitance would otherwise load the driving node. Their bottom plates join Metal5 bands of VDDB at the top and VSS at the bottom, and the pull-up resistors hang from a VDDB line on Metal3 at the bottom of the cell. The bias diode stands right of the last stage under its bypass capacitor, and the bias resistor stands at the right edge beyond the supply straps. With the sizes of the design file the cell is 78.81 um by 60.34 um.

The MSB and LSB banks (`msb_bank`, `lsb_bank`) share one floorplan, drawn by `bank.py` around the unit that `units.py` draws, with its labels removed. The tank's rails run along the whole cell, P on TopMetal2 over N on TopMetal1, each 10 um wide, so that a bank can continue the tank's rails. Sixteen units stand in a row below the rails and sixteen in a mirrored row above, each with its capacitors towards the rails and 1 um between units. Bit 4 takes every other place of each row, bit 3 every fourth, and so on down to bit 0, and the place of bit 0 in the upper row holds the dummy (`python3 -m rosctank.bank map`). Each unit's N plate rises on TopMetal1 into the N rail. A TopMetal2 tooth of the P rail comes down over its P plate and reaches it through two TopVia2 cuts on a TopMetal1 pad over the plate, so that no P strip runs beside the N strip on TopMetal1. Between the units and the rails run six Metal2 tracks for HALF and BIAS0 to BIAS4, which each unit's BIAS bus reaches on Metal3. On the far side of each row run a Metal1 VSS rail, which every unit's ptap1 joins, and five Metal2 tracks for B0 to B4, which each unit's gate bar reaches on Metal3 from a drop left of its ptap1. The dummy's gate bar drops to the VSS rail on Metal1.

At the left end, one Metal3 trunk for each of the twelve nets joins the tracks of both rows. Left of the trunks stand the five inverters in a row, each an NMOS under a PMOS at the sizes of `drivers` in `design/dco_core.yaml`, drawn as in the fine bank, on a VSS rail and a HALF rail with ptap1 and ntap1 ties every 2.4 um. The lower half-rail diode shares the inverters' well, which is on HALF, and the upper one stands in its own well on VDD above them, each with its gate contacted off one end and joined to its drain. Each inverter's input rises and its output falls on Metal3 to a Metal4 line that runs to its trunk. The half-rail cap_cmim stands above the rails, its top plate joined to the HALF trunk by TopMetal1 and a TopVia1, and its bottom plate to the VSS trunk by Metal4. With the units of `design/units.yaml` the MSB bank is 341.48 um by 55.415 um and the LSB bank 247.48 um by 55.415 um.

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
| fine_bank | P, N | TopMetal1 | bus above and below the array |
| fine_bank | FINE0 to FINE7 | Metal1 | input pad of each inverter |
| fine_bank | VDD, VSS | Metal1 | supply rails of the inverters |
| gm_cell | OUTP, OUTN | TopMetal1 | plates along the top edge |
| gm_cell | IBIAS | Metal1 | joint of the diode's gate pad and drain |
| gm_cell | VSS | Metal1 | rail under the tail row |
| msb_bank, lsb_bank | P | TopMetal2 | right end of the upper rail |
| msb_bank, lsb_bank | N | TopMetal1 | right end of the lower rail |
| msb_bank, lsb_bank | B0 to B4 | Metal1 | input pad of each inverter |
| msb_bank, lsb_bank | VDD | Metal1 | rail of the upper half-rail diode |
| msb_bank, lsb_bank | VSS | Metal1 | supply rail of the inverters |
| tank | P | TopMetal2 | foot of the upper rail |
| tank | N | TopMetal1 | foot of the lower rail |
| tank | VDD | TopMetal1 | joint of the two spirals in the gap |
| tank | VSS | Metal1 | ptap1 beside the rail foot |
| tap_regulator | VDD | Metal1 | rail over the PMOS row |
| tap_regulator | VSS | Metal1 | rail under the NMOS row and the decoupling capacitor |
| tap_regulator | EN, NBIAS | Metal4 | their tracks in the channel |
| tap_regulator | TAP | TopMetal1 | top plate of the decoupling capacitor |
| tap_regulator | SENSE | Metal1 | left end of the sense resistor |
| clock_buffer | IN | Metal5 | left edge of the first stage's bottom plate |
| clock_buffer | CK | Metal3 | output stack of the last stage |
| clock_buffer | VDDB | Metal1 | rail over the inverters |
| clock_buffer | VSS | Metal1 | rail under the inverters |

## Building

`make layouts` runs the script once for each cell with the kit's KLayout folder on `KLAYOUT_PATH`. Each run goes through `layout/draw`, which starts KLayout with a temporary folder of its own and removes it afterwards, because the kit's PCell loader writes fixed file names there and concurrent runs would race on them.

```
layout/draw layout/units.py -rd cell=msb_unit -rd out=build/gds/msb_unit.gds
```

An optional `-rd design=PATH` reads another design file. The script exits with status 1 and a one-line message for an unknown cell, a missing or unreadable design file, a resistor with an even number of bends, or a switch finger that the kit's PCell would draw without contacts.

Both scripts also stop when the kit's PCell library SG13_dev is not there. A `KLAYOUT_PATH` without the kit's library folder is named in the message. When the library is there but failed to load, KLayout reports the kit's error and carries on without it, so the script imports the library once more and passes the kit's message on.

The fine bank's schematic and layout are written by their own commands.

```
python3 -m rosctank.finebank --out build/schematic
layout/draw layout/fine_bank.py -rd out=build/gds/fine_bank.gds
```

`fine_bank.py` takes `-rd design=PATH` for the placement file, `-rd units=PATH` for the unit sizes and `-rd core=PATH` for the inverter sizes. It stops with a one-line message for a missing or unreadable file, an array that does not hold 256 cells, and a pitch that does not hold the unit with its gap and its tracks.

The gm cell's schematic and layout are written from `design/dco_core.yaml`.

```
python3 -m rosctank.gmcell --out build/schematic
layout/draw layout/gm_cell.py -rd out=build/gds/gm_cell.gds
```

`gm_cell.py` takes `-rd design=PATH`. It stops with a one-line message for a missing or unreadable design file, a pair whose fingers do not fill whole P N N P groups of drain strips, and a filter resistor with an even number of bends.

The regulator's layout is drawn from its design file, and `-rd design=PATH` reads another one.

```
python3 -m rosctank.regulator --out build/schematic
layout/draw layout/tap_regulator.py -rd out=build/gds/tap_regulator.gds
```

It stops with a one-line message for a missing or unreadable design file, the two devices of a matched pair with unequal sizes, a sense resistor with bends, a stacked device with more than one finger, and a finger that the kit's PCell would draw without contacts.


The clock buffer's schematic and layout are written from `design/clock_buffer.yaml`.

```
python3 -m rosctank.clockbuffer --out build/schematic
layout/draw layout/clock_buffer.py -rd out=build/gds/clock_buffer.gds
```

`clock_buffer.py` takes `-rd design=PATH`. It stops with a one-line message for a missing output path, a missing or unreadable design file, a finger that the kit's PCell would draw without contacts, and a bypass capacitor too tall for the space over the bias diode. Every rppd but the bias resistor is drawn with both ends on one side, which takes an odd number of bends, and the bias resistor is drawn with its ends at opposite sides, which takes an even number. The script refuses a resistor with the other kind.

The MSB and LSB banks' schematics and layouts are written by their own commands. `bank.py` takes `-rd units=PATH` for the unit sizes and `-rd core=PATH` for the inverter and half-rail sizes, and stops with a one-line message for an unknown cell and a missing or unreadable file.

```
python3 -m rosctank.bank --out build/schematic
layout/draw layout/bank.py -rd cell=msb_bank -rd out=build/gds/msb_bank.gds
```

`make tank` writes the tank's schematic, layout and own extraction.

```
python3 -m rosctank.netlist tank --out build/schematic
layout/draw layout/tank.py -rd out=build/gds/tank.gds
python3 -m rosctank.extract tank --gds build/gds/tank.gds --out build/extracted_own/tank.spice
```

`tank.py` takes the same `-rd design=PATH`. It stops with a one-line message for a missing or unreadable design file, a size that is not a positive number, a fractional number of turns, a w or s under the PCell's own minimum, and a d under the minimum for the given w and turns. The PCell draws its smallest spiral for such a d and keeps the d that it was given, so the script compares the drawn outer size with d + 2 n w + 2 (n - 1) s.

## Own extraction of the tank

Magic cannot extract an inductor2, and the kit has no model of one, so the tank's pex runs on the project's own extraction. `rosctank.extract` flattens the cell with KLayout and takes out each inductor2 but for the TopMetal1 under its two pins, which gets a label of its own. Magic extracts that layout with the kit's technology file, capacitance only, as signoff's pex does for the unit cells. The pin labels then show which net each pin landed on, and each inductor2 is written back between those nets and the substrate with the w, s, d and nr_r stored in the GDS as the PCell's parameters. The spirals' own capacitance to the substrate belongs to the inductor2 model and is left out.

Wire resistance is not extracted. A Magic run with the kit's magicrc of `extract do resistance`, `extract all`, `ext2sim`, `extresist all` and `ext2spice extresist on` on the flattened, abstracted tank ends normally with `Nets extracted: 0` of four, because `extresist` only works on nets that reach a device and the abstracted tank has none.

The command stops with a one-line message for a missing or unreadable GDS, a spiral without PCell parameters or pins, a Magic run that fails or writes nothing, and a line of Magic's netlist that is not a capacitor. It also stops when a spiral's pin lands on a net that holds no port label and no other spiral pin, because the layout then leaves that pin open. This pin check stands in for lvs in one case that the kit's LVS deck misses (see Checks).

## Rail loop inductance

Extraction gives no inductance, so `python3 -m rosctank.railinductance --gds build/gds/tank.gds` estimates the loop inductance of the stacked rails in closed form. It reads the rails' length and width from the overlap of TopMetal2 and TopMetal1 in the top cell, and the metal thicknesses and the TopVia2 oxide from the kit's cross-section script. The loop is the partial-inductance sum of two bars less twice their mutual inductance. Each bar's partial self inductance is Grover's rectangular-bar expression, and the mutual term is that of two filaments at the geometric mean distance of the two strips. The feeds and the VDD joint in the gap are not counted. The spirals of the design file give these figures.

| figure | value |
| --- | --- |
| rail_length_um | 114.57 |
| rail_width_um | 10 |
| rail_gap_um | 2.8 |
| rail_loop_ph | 36.93 |
| rail_shift_mhz | -49.06 |

The shift is f (sqrt(L / (L + L_rail)) - 1) at 4.9 GHz with L the Wheeler inductance of the two spirals, 1.816 nH. It is negative because the rails add to the tank inductance.

## Checks

`signoff run signoff/dco.toml --only drc,lvs,pex` checks the cells against the kit's DRC decks, matches them with Magic and netgen, and extracts the wiring capacitance. signoff matches the tank with the kit's KLayout deck, which extracts each inductor2 as a device with both pins and the substrate and compares its w, s, d and nr_r. The LSB capacitor must be at least 1.30 um2 in area (MIM.f), which a 1.14 um square misses, so the design file gives it a 1.145 um side.

The fine bank matches its schematic with the ring units dropped as shorted dummies, 528 devices in all. `signoff run` with the bank in the library gave 9113.2 um2 for fine_bank.area_um2 and 986.99 fF for fine_bank.wiring_fF, which counts every pair of nets. Of that, 41.9 fF lies between P and N, 80.0 fF between P and VSS and 90.4 fF between N and VSS, and the 256 units' own stacks account for 26.4, 71.9 and 72.1 fF of these (256 times the fine unit's extraction). The patch `tests/faults/fine_msb_short.patch` joins bit 7's BITN trunk to VSS, and lvs then fails on fine_bank.

The MSB and LSB banks match their schematics with 173 devices each. signoff's drc, lvs and pex passed on both in a copy of `signoff/dco.toml` with the two banks added to the library, and gave 18923 um2 for msb_bank.area_um2 and 13714 um2 for lsb_bank.area_um2. Their wiring across the tank and their rails' resistance are in the banks report.

Three faults of the tank are planted by patches on `tank.py` (`tests/faults/`). One stops the N feed short of its spiral, which opens the tank net and must fail lvs. One cuts a 1 um slot down the P rail's TopMetal2, under the 2.0 um space of TM2.b, and must fail drc. The third leaves out the TopVia2 cuts between the P landing and the P feed, so that P no longer reaches the left spiral. `signoff run signoff/dco.toml --only faults` checks all three.

The kit's LVS deck takes an inductor2 port as TopMetal1 and TopMetal2 merged inside the pin marker (27/2). The P feed on TopMetal2 overlaps the LA pin by 1 um, so without the cuts the deck still joins P to the spiral, and lvs passes the third fault. The own extraction keeps the spiral's own TopMetal1 under each pin and lets Magic find what reaches it, so it sees the open pin and stops, which a second entry of the same fault (`tank_p_vias_pins`) shows. The lvs entry stays on `signoff/pending` with a reason that starts with 'tool:'.
