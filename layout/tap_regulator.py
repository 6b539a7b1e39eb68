import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rosctank.errors import InputError
from rosctank.regulator import CELL, REGULATOR_FILE, load_regulator

sys.path.insert(0, str(ROOT / "layout"))

from sheet import ACTIV, CONTACT, CONTACT_SIZE, METAL, POLY, VIA, Sheet, microns, snap

NWELL, NBL = (31, 0), (32, 0)
TOP_VIA1, TOP_VIA1_SIZE = VIA[5], 420
TOP_METAL_SPACE = 1640

# offsets across a row, measured from the outer edge of the active towards the channel
BAR_GAP, BAR_HEIGHT = 400, 300
LEVEL_FIRST, LEVEL_PITCH, LEVEL_HEIGHT = 1145, 600, 290
RAIL_NEAR, RAIL_FAR = 1300, 2300
PAD_OFFSET = 450
# Lone pads are 0.5 um long for the Metal areas of M1.d to M4.d; a pad that joins a bar, a track or a drop
# keeps the width of that shape.
PADS = {1: (290, 500), 2: (290, 500), 3: (290, 500), 4: (290, 500), 5: 290}
BAR_PADS = {**PADS, 2: 290}
STRIP_PADS = {1: (210, 290), 2: 290}
TRACK_PADS = {3: (290, 500), 4: 290, 5: 290}

BLOCK_GAP = 2000
VERTICAL_WIDTH, VERTICAL_PITCH = 200, 500
TRACK_WIDTH, TRACK_GAP = 300, 400
WIDE_TRACK_WIDTH = 1000
CHANNEL_MARGIN = 600
TAP_PITCH = 5000
NTAP_PITCH = 6000
CAP_GAP = 3000
TAB_WIDTH, TAB_HALF = 2960, 2200

# The pass device's drain carries the core's tail current, so every drain strip drops to a wide TAP track.
WIDE_NETS = ("TAP",)

# matched pairs, each one row of fingers in ABBA order: kind, devices A and B, their gates, their drains,
# and the shared source
PAIRS = {
    "reference_mirror": ("pmos", ("reference_diode_p", "reference_source"), ("PBIAS", "PBIAS"),
                         ("PBIAS", "REPLICA"), "VDD"),
    "load_pair": ("pmos", ("load_sense", "load_reference"), ("LOAD_SENSE", "LOAD_REF"),
                  ("LOAD_SENSE", "LOAD_REF"), "VDD"),
    "output_pair": ("pmos", ("output_source", "turn_source"), ("LOAD_SENSE", "LOAD_REF"), ("GATE", "TURN"), "VDD"),
    "input_pair": ("nmos", ("input_sense", "input_reference"), ("SENSED", "REPLICA"),
                   ("LOAD_SENSE", "LOAD_REF"), "COMMON"),
    "sink_pair": ("nmos", ("turn_diode", "output_sink"), ("TURN", "TURN"), ("TURN", "GATE"), "VSS"),
}

# single devices: gate, drain, source
SINGLES = {
    "enable_p": ("pmos", "EN", "ENB", "VDD"),
    "gate_off": ("pmos", "EN", "GATE", "VDD"),
    "pass": ("pmos", "GATE", "TAP", "VDD"),
    "enable_n": ("nmos", "EN", "ENB", "VSS"),
    "bias_pass": ("nmos", "EN", "NBIAS", "NTAIL"),
    "bias_clear": ("nmos", "ENB", "NTAIL", "VSS"),
    "tail": ("nmos", "NTAIL", "COMMON", "VSS"),
}

# series stacks: gate, top drain
STACKS = {
    "reference_sink": ("NBIAS", "PBIAS"),
    "replica": ("REPLICA", "REPLICA"),
    "sense_sink": ("NBIAS", "SENSED"),
}

PMOS_ROW = ("reference_mirror", "enable_p", "load_pair", "output_pair", "gate_off", "pass")

# The NMOS row holds the reference and the enable at the left, then the sense resistor, and the amplifier
# under the PMOS pairs, so that the mirror nodes' tracks stay short.
NMOS_LEFT = ("reference_sink", "replica", "enable_n", "bias_pass", "bias_clear")
NMOS_RIGHT = ("sense_sink", "tail", "input_pair", "sink_pair")

# tracks from the NMOS row up to the PMOS row
TRACKS = ("SENSED", "COMMON", "NTAIL", "NBIAS", "ENB", "EN", "REPLICA", "PBIAS", "LOAD_SENSE", "LOAD_REF", "TURN",
          "GATE", "TAP")


def nm(value_um):
    return round(value_um * 1000)


def pair_fingers(devices, first, second):
    a, b = devices[first], devices[second]
    if any(a[key] != b[key] for key in ("w_um", "l_um", "ng")):
        raise InputError(f"{first} and {second} are drawn as a matched pair and must have equal w_um, l_um and ng")
    # Each device is split into an even number of fingers so that the pair reads ABBA.
    fingers = a["ng"] if a["ng"] % 2 == 0 else 2 * a["ng"]
    return fingers, a["w_um"] / fingers, a["l_um"]


def pair_pattern(fingers, gates, drains, common):
    order = "ABBA" * (fingers // 2)
    gate_nets = [gates[0] if device == "A" else gates[1] for device in order]
    strips = [common if index % 2 else (drains[0] if index % 4 == 0 else drains[1]) for index in range(len(order) + 1)]
    return gate_nets, strips


def finger_width_check(name, width_um):
    # The kit's PCell leaves out the contacts of a finger under 0.3 um that is off the 10 nm grid.
    width = width_um * 1000
    if width < 300 and abs(width - 10 * round(width / 10)) > 1e-6:
        raise InputError(f"{name} has fingers of {width:g} nm, which the kit's PCell draws without contacts")


def block_plan(name, devices):
    if name in PAIRS:
        kind, (first, second), gates, drains, common = PAIRS[name]
        each, width, length = pair_fingers(devices, first, second)
        gate_nets, strips = pair_pattern(each, gates, drains, common)
        fingers = 2 * each
    elif name in SINGLES:
        kind, gate, drain, source = SINGLES[name]
        entry = devices[name]
        fingers, width, length = entry["ng"], entry["w_um"] / entry["ng"], entry["l_um"]
        gate_nets = [gate] * fingers
        strips = [source if index % 2 == 0 else drain for index in range(fingers + 1)]
    else:
        gate, drain = STACKS[name]
        entry = devices[name]
        if entry["ng"] != 1:
            raise InputError(f"{name} is drawn as a series stack of single fingers, not ng = {entry['ng']}")
        kind, fingers, width, length = "nmos", entry["stack"], entry["w_um"], entry["l_um"]
        gate_nets = [gate] * fingers
        # The inner diffusions of the stack are its series nodes and stay unwired.
        strips = [drain] + [None] * (fingers - 1) + ["VSS"]
    finger_width_check(name, width)
    return {"name": name, "kind": kind, "fingers": fingers, "width": width, "length": length, "gates": gate_nets,
            "strips": strips}


def levels_of(plan, supply):
    return [net for net in dict.fromkeys(plan["strips"]) if net is not None and net != supply]


def plan_depth(plan, supply):
    levels = levels_of(plan, supply)
    reach = LEVEL_FIRST + (len(levels) - 1) * LEVEL_PITCH + LEVEL_HEIGHT // 2 if levels else BAR_GAP + BAR_HEIGHT
    return nm(plan["width"]) + reach


def activ_width(sheet, plan):
    return sheet.kit_cell(plan["kind"], plan_params(plan)).bbox_per_layer(sheet.layer(ACTIV)).width()


def plan_params(plan):
    return {"w": microns(round(plan["width"] * plan["fingers"], 6)), "l": microns(plan["length"]),
            "ng": str(plan["fingers"])}


class Row:
    def __init__(self, sheet, base, inward, supply, depth):
        self.sheet, self.base, self.inward, self.supply, self.depth = sheet, base, inward, supply, depth
        self.terminals = []
        self.lift, self.activ_reach = 0, 0
        self.left, self.right = None, None

    def y(self, offset):
        return self.base + self.inward * (offset + self.lift)

    def rect(self, spec, left, near, right, far):
        return self.sheet.rect(spec, left, self.y(near), right, self.y(far))

    def extend(self, left, right):
        self.left = left if self.left is None else min(self.left, left)
        self.right = right if self.right is None else max(self.right, right)

    def block(self, plan, left):
        # Every block sits with its innermost bar at the row's depth, so that its drops to the channel are short.
        sheet = self.sheet
        width = nm(plan["width"])
        self.lift = self.depth - plan_depth(plan, self.supply)
        self.activ_reach = max(self.activ_reach, self.lift + width)
        cell = sheet.kit_cell(plan["kind"], plan_params(plan))
        activ = cell.bbox_per_layer(sheet.layer(ACTIV))
        bottom = self.y(0) if self.inward > 0 else self.y(0) - activ.height()
        placed = sheet.place(cell, db.Trans(snap(left - activ.left), snap(bottom - activ.bottom)))
        activ = placed.move * activ

        # the kit's pmos draws some shapes twice
        gates = sorted(set(placed.shapes(POLY)), key=lambda box: box.left)
        strips = sorted(set(placed.shapes(METAL[1])), key=lambda box: box.left)
        if len(gates) != plan["fingers"] or len(strips) != plan["fingers"] + 1:
            raise InputError(f"the kit's {plan['kind']} for {plan['name']} has {len(gates)} gates and {len(strips)} "
                             f"contact strips, not {plan['fingers']} and {plan['fingers'] + 1}")

        # gates: the first net on a bar towards the channel, a second on a bar towards the rail
        nets = list(dict.fromkeys(plan["gates"]))
        if len(nets) > 2:
            raise InputError(f"{plan['name']} has more than two gate nets")
        sides = [(width + BAR_GAP, activ.left - PAD_OFFSET), (-BAR_GAP, activ.right + PAD_OFFSET)]
        for net, (near, pad_x) in zip(nets, sides):
            far = near + BAR_HEIGHT if near > 0 else near - BAR_HEIGHT
            mine = [gate for gate, owner in zip(gates, plan["gates"]) if owner == net]
            start = width + 100 if near > 0 else -100
            for gate in mine:
                self.rect(POLY, gate.left, start, gate.right, near)
            self.rect(POLY, min(pad_x - 150, mine[0].left), near, max(pad_x + 150, mine[-1].right), far)
            middle = self.y((near + far) // 2)
            sheet.square(CONTACT, pad_x, middle, CONTACT_SIZE)
            sheet.rect(METAL[1], pad_x - 145, middle - 250, pad_x + 145, middle + 250)
            self.terminals.append((net, pad_x, middle, 1))

        # diffusion strips: the supply to the rail, every other net on its own Metal2 level
        levels = levels_of(plan, self.supply)
        for index, net in enumerate(levels):
            centre = width + LEVEL_FIRST + index * LEVEL_PITCH
            mine = [strip for strip, owner in zip(strips, plan["strips"]) if owner == net]
            for strip in mine:
                self.rect(METAL[1], strip.left, width - 10, strip.right, centre + LEVEL_HEIGHT // 2)
                x = strip.center().x
                sheet.stack(x, self.y(centre), 1, 2, STRIP_PADS)
            xs = [strip.center().x for strip in mine]
            left_end, right_end = xs[0] - 145, xs[-1] + 145
            if right_end - left_end < 500:
                if xs[0] < activ.center().x:
                    right_end = left_end + 500
                else:
                    left_end = right_end - 500
            self.rect(METAL[2], left_end, centre - 145, right_end, centre + 145)
            for x in (xs if net in WIDE_NETS else xs[:1]):
                self.terminals.append((net, x, self.y(centre), 2))
        for strip, owner in zip(strips, plan["strips"]):
            if owner == self.supply:
                self.rect(METAL[1], strip.left, 10, strip.right, -self.lift - RAIL_NEAR - 100)

        self.lift = 0
        self.extend(activ.left - PAD_OFFSET - 150, activ.right + PAD_OFFSET + 150)
        return activ.right

    def rail(self, left, right):
        return self.rect(METAL[1], left, -RAIL_NEAR, right, -RAIL_FAR)


def draw_nmos(sheet, design, anchor, depth):
    devices = design["devices"]
    nmos = Row(sheet, 0, 1, "VSS", depth)
    x = 0
    for name in NMOS_LEFT:
        x = nmos.block(block_plan(name, devices), x) + BLOCK_GAP

    # The sense resistor lies along the row just left of the amplifier, so that SENSED stays short.
    entry = devices["sense_resistor"]
    params = {"w": microns(entry["w_um"]), "l": microns(entry["l_um"]), "b": str(entry["bends"])}
    length = sheet.kit_cell("rppd", params).bbox().height()
    plans = [block_plan(name, devices) for name in NMOS_RIGHT]
    before = sum(activ_width(sheet, plan) + BLOCK_GAP for plan in plans[:NMOS_RIGHT.index("input_pair")])
    start = max(x + length + BLOCK_GAP, anchor - before)
    resistor = sheet.device("rppd", params, start - BLOCK_GAP - length, nmos.y(1000), db.Trans.R90)
    ends = sorted(set(resistor.shapes(METAL[1])), key=lambda box: box.left)
    if len(ends) != 2 or abs(ends[0].center().y - ends[1].center().y) > 50:
        raise InputError(f"the sense resistor's ends must lie in one line, which takes bends = 0, not {entry['bends']}")
    sense, sensed = ends
    nmos.terminals.append(("SENSED", sensed.center().x, sensed.center().y, 1))
    sheet.port("SENSE", 1, sense)
    nmos.extend(resistor.box.left, resistor.box.right)
    nmos.depth = max(nmos.depth, resistor.box.top)

    # the amplifier, its input pair under the PMOS load pair
    x = start
    for plan in plans:
        x = nmos.block(plan, x) + BLOCK_GAP
    return nmos


def track_plan(channel_bottom):
    tracks, y = {}, channel_bottom
    for net in TRACKS:
        width = WIDE_TRACK_WIDTH if net in WIDE_NETS else TRACK_WIDTH
        tracks[net] = (y + width // 2, width)
        y += width + TRACK_GAP
    return tracks, y - TRACK_GAP


def check_verticals(terminals, layer):
    found = sorted(terminals, key=lambda terminal: terminal[1])
    for first, second in zip(found, found[1:]):
        if second[1] - first[1] < VERTICAL_PITCH:
            raise InputError(f"the {layer} drops of {first[0]} and {second[0]} lie {second[1] - first[1]} nm apart, "
                             f"under {VERTICAL_PITCH} nm")


def build(design):
    sheet = Sheet(CELL)
    devices = design["devices"]

    # depths of both rows from their plans, and the tracks of the channel between them
    pmos_plans = [block_plan(name, devices) for name in PMOS_ROW]
    nmos_plans = [block_plan(name, devices) for name in NMOS_LEFT + NMOS_RIGHT]
    nmos_depth = max(plan_depth(plan, "VSS") for plan in nmos_plans)
    tracks, channel_top = track_plan(nmos_depth + CHANNEL_MARGIN)

    # PMOS row under the VDD rail
    pmos_depth = max(plan_depth(plan, "VDD") for plan in pmos_plans)
    pmos = Row(sheet, channel_top + CHANNEL_MARGIN + pmos_depth, -1, "VDD", pmos_depth)
    x, lefts = 0, {}
    for plan in pmos_plans:
        lefts[plan["name"]] = x
        x = pmos.block(plan, x) + BLOCK_GAP

    # NMOS row on the VSS rail
    nmos = draw_nmos(sheet, design, lefts["load_pair"], nmos_depth)
    if nmos.depth > nmos_depth:
        raise InputError("the sense resistor reaches into the channel")
    for terminals in (nmos.terminals, pmos.terminals):
        for net, *_ in terminals:
            if net not in TRACKS:
                raise InputError(f"net {net} has no track")

    # drops to the tracks: Metal3 up from the NMOS row, Metal5 down from the PMOS row
    check_verticals(nmos.terminals, "Metal3")
    check_verticals(pmos.terminals, "Metal5")
    reach = {net: [] for net in TRACKS}
    for net, x, y, level in nmos.terminals:
        track_y, _ = tracks[net]
        sheet.stack(x, y, level, 3, PADS if level == 1 else BAR_PADS)
        sheet.rect(METAL[3], x - VERTICAL_WIDTH // 2, y, x + VERTICAL_WIDTH // 2, track_y)
        sheet.stack(x, track_y, 3, 4, TRACK_PADS)
        reach[net].append(x)
    for net, x, y, level in pmos.terminals:
        track_y, _ = tracks[net]
        sheet.stack(x, y, level, 5, PADS if level == 1 else BAR_PADS)
        sheet.rect(METAL[5], x - VERTICAL_WIDTH // 2, track_y, x + VERTICAL_WIDTH // 2, y)
        sheet.stack(x, track_y, 4, 5, TRACK_PADS)
        reach[net].append(x)

    # capacitors right of the rows, the compensation one across the GATE and TAP tracks
    rows_right = max(nmos.right, pmos.right)
    compensation = devices["compensation"]
    comp_params = {"w": microns(compensation["w_um"]), "l": microns(compensation["l_um"])}
    comp_box = sheet.kit_cell("cmim", comp_params).bbox()
    gate_y, tap_y = tracks["GATE"][0], tracks["TAP"][0]
    comp_left = rows_right + CAP_GAP
    comp = sheet.device("cmim", comp_params, comp_left, (gate_y + tap_y) // 2 - comp_box.height() // 2)
    comp_plate, comp_top = comp.shapes(METAL[5])[0], comp.shapes(METAL[6])[0]

    # TAP onto the compensation capacitor's bottom plate. The core's tail current flows this way, so a
    # Metal4 strip down the plate's margin carries a column of Via4 cuts.
    margin_x = comp_plate.left + 300
    reach["TAP"].append(margin_x)
    column = sheet.rect(METAL[4], comp_plate.left + 50, comp_plate.bottom + 50, comp_plate.left + 550,
                        comp_plate.top - 50)
    sheet.cuts(VIA[4], column, 190, 220, 100)

    # GATE from its track up to the top plate beside the capacitor
    island_x = comp_plate.left - 1500
    reach["GATE"].append(island_x)
    sheet.stack(island_x, gate_y, 4, 5, {**PADS, 5: 620})
    sheet.square(TOP_VIA1, island_x, gate_y, TOP_VIA1_SIZE)
    sheet.rect(METAL[6], island_x - 820, gate_y - 820, comp_top.left + 1000, gate_y + 820)

    # tracks, each from its first drop to its last
    for net, (y, width) in tracks.items():
        if not reach[net]:
            raise InputError(f"track {net} reaches no terminal")
        track = sheet.rect(METAL[4], min(reach[net]) - 145, y - width // 2, max(reach[net]) + 145, y + width // 2)
        if net in ("EN", "NBIAS"):
            sheet.port(net, 4, track)

    # decoupling capacitor at the right, its bottom plate on the VSS rail's level
    decoupling = devices["decoupling"]
    dec_params = {"w": microns(decoupling["w_um"]), "l": microns(decoupling["l_um"])}
    dec_box = sheet.kit_cell("cmim", dec_params).bbox()
    tab_right = comp_plate.right + TAB_WIDTH
    dec_left = tab_right + 600
    vss_y = nmos.y(-(RAIL_NEAR + RAIL_FAR) // 2)
    plates = []
    for index in range(decoupling["count"]):
        placed = sheet.device("cmim", dec_params, dec_left + index * (dec_box.width() + CAP_GAP), vss_y - 300)
        plates.append((placed.shapes(METAL[5])[0], placed.shapes(METAL[6])[0]))
    dec_right = plates[-1][0].right

    # TAP from the compensation capacitor's bottom plate to the decoupling top plates on TopMetal1,
    # through two columns of TopVia1 on a tab of that plate. The strap keeps the 1.64 um TopMetal1
    # space to the GATE top plate beside it.
    middle = comp_plate.center().y
    strap_left = comp_top.right + TOP_METAL_SPACE + 60
    sheet.rect(METAL[5], comp_plate.right - 10, middle - TAB_HALF, tab_right, middle + TAB_HALF)
    sheet.cuts(TOP_VIA1, db.Box(strap_left + 320, middle - TAB_HALF, tab_right, middle + TAB_HALF),
               TOP_VIA1_SIZE, TOP_VIA1_SIZE, 100)
    sheet.rect(METAL[6], strap_left, middle - TAB_HALF - 320, plates[-1][1].right, middle + TAB_HALF + 320)
    for _, top in plates:
        if not (top.bottom <= middle - TAB_HALF - 320 and middle + TAB_HALF + 320 <= top.top):
            raise InputError("the TAP strap misses the decoupling capacitor's top plate")
    sheet.port("TAP", 6, plates[0][1])

    # VSS rail under the NMOS row and the decoupling plates, dropped onto their bottom plates
    taps_right = nmos.right
    vss = nmos.rail(nmos.left - 1000, dec_right)
    for plate, _ in plates:
        for x in range(plate.left + 600, plate.right - 600, 2000):
            sheet.stack(x, vss_y, 1, 5, PADS)
    for x in range(nmos.left, taps_right, TAP_PITCH):
        sheet.device("ptap1", {"w": "0.78u", "l": "0.78u"}, x, vss_y - 420)
    sheet.port("VSS", 1, vss)

    # VDD rail over the PMOS row, with its well ties under it
    # The pass device's current runs along the VDD rail, so Metal2 doubles it.
    vdd = pmos.rail(pmos.left - 1000, pmos.right + 1000)
    sheet.rect(METAL[2], vdd.left, vdd.bottom, vdd.right, vdd.top)
    sheet.cuts(VIA[1], vdd, 190, 220, 50)
    well = sheet.rect(NWELL, pmos.left - 500, pmos.y(pmos.activ_reach + 310), pmos.right + 500, pmos.y(-RAIL_FAR - 240))
    for x in range(well.left + 1240, well.right - 2240, NTAP_PITCH):
        sheet.device("ntap1", {"w": "1u", "l": "1u"}, x, pmos.y(-RAIL_NEAR) - 240)

    # The kit's deck grows its own buried layer inside the well, 1 um in from the well's edge, and the
    # ntap1 draws one more under itself. One strip that meets the grown layer's sides keeps their union
    # a rectangle, as NBL.a wants.
    sheet.rect(NBL, well.left + 1000, pmos.y(-RAIL_NEAR + 240), well.right - 1000, well.top)
    sheet.port("VDD", 1, vdd)
    return sheet


def main(out, design):
    if not out:
        raise InputError("no output file given (-rd out=PATH)")
    build(load_regulator(Path(design))).write(out)


try:
    main(globals().get("out", ""), globals().get("design", str(REGULATOR_FILE)))
except InputError as error:
    sys.stderr.write(f"layout/tap_regulator.py: {error}\n")
    sys.exit(1)
