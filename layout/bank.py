import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rosctank.bank import BITS, DUMMY, row_map, load_drivers, unit_of
from rosctank.design import UNITS_FILE, load_units
from rosctank.errors import InputError
from rosctank.finebank import CORE_FILE

sys.path.insert(0, str(ROOT / "layout"))

from fine_bank import NBL, NWELL, draw_inverter, inside
from sheet import CONTACT, CONTACT_SIZE, METAL, PIN, POLY, TEXT, VIA, Sheet, microns
from units import switched_unit

TOP_METAL1, TOP_METAL2, TOP_VIA2 = METAL[6], METAL[7], VIA[6]
TOP_VIA1, TOP_VIA1_SIZE = VIA[5], 420

# The rails are those of the tank, P on TopMetal2 over N on TopMetal1.
RAIL_WIDTH = 10000
TOP_METAL1_SPACE = 1640
TOP_VIA2_SIZE, TOP_VIA2_SPACE, TOP_VIA2_ENCLOSURE = 900, 1060, 500
TOP_VIA2_CUTS = 2
PAD_WIDTH = TOP_VIA2_CUTS * TOP_VIA2_SIZE + (TOP_VIA2_CUTS - 1) * TOP_VIA2_SPACE + 2 * TOP_VIA2_ENCLOSURE
PAD_HEIGHT = TOP_VIA2_SIZE + 2 * TOP_VIA2_ENCLOSURE
RAIL_OVERLAP = 1000

# tracks along each row, BIAS on the rail side and BIT and VSS on the far side
TRACK_WIDTH, TRACK_PITCH = 280, 700
TRACK_PADS = {2: (400, TRACK_WIDTH), 3: (300, 400)}
BIAS_NETS = ["HALF", *(f"BIAS{k}" for k in range(BITS - 1, -1, -1))]
BIT_NETS = [f"B{k}" for k in range(BITS - 1, -1, -1)]
UNIT_SPACE = 1000

# trunks at the left of the rows, one for each net, nearest the units first
TRUNK_WIDTH = 300
TRUNK_NETS = ["VSS", *BIAS_NETS, *BIT_NETS]
TRUNK_GAP = 1000

# inverters, half rail and its capacitor at the left end
INVERTER_GAP = 1600
TAP_PITCH = 2400
LINE_PITCH = 700
WELL_SPACE = 1500
END_MARGIN = 1000


def ports_of(sheet):
    # pin box of every label in the unit, read before the labels are dropped
    found = {}
    for spec in METAL.values():
        pins = [shape.bbox() for shape in sheet.top.shapes(sheet.layer((spec[0], PIN))).each()]
        for shape in sheet.top.shapes(sheet.layer((spec[0], TEXT))).each():
            if not shape.is_text():
                continue
            point = shape.text_pos
            boxes = [box for box in pins if box.contains(point)]
            if len(boxes) != 1:
                raise InputError(f"the unit's label {shape.text_string} sits on no single pin")
            found[shape.text_string] = boxes[0]
    for name in ("P", "N", "BIT", "BIAS", "VSS"):
        if name not in found:
            raise InputError(f"the drawn unit has no port {name}")
    return found


def unit_cell(sheet, cell, unit):
    drawn = switched_unit(cell, unit)
    ports = ports_of(drawn)
    copy = sheet.layout.create_cell(f"{cell}_placed")
    copy.copy_tree(drawn.top)

    # The bank's labels are its own, so the unit's are dropped.
    for spec in METAL.values():
        for datatype in (PIN, TEXT):
            copy.shapes(sheet.layout.layer(spec[0], datatype)).clear()
    return copy, ports


def draw_row(sheet, unit, ports, row, trunk_x):
    # One row below its rail, whose bottom edge is y = 0. The upper row is the same drawing mirrored.
    box = unit.bbox()
    height = box.height()
    pitch = box.width() + UNIT_SPACE
    top = -(500 + (len(BIAS_NETS) - 1) * TRACK_PITCH + 1200)
    bottom = top - height
    bias_y = {net: top + 500 + index * TRACK_PITCH for index, net in enumerate(BIAS_NETS)}
    vss_y = bottom - 700
    bit_y = {net: bottom - 1400 - index * TRACK_PITCH for index, net in enumerate(BIT_NETS)}
    reach = {}

    for column, slot in enumerate(row):
        left = column * pitch
        sheet.place(unit, db.Trans(left - box.left, bottom - box.bottom))

        def at(name):
            return ports[name].moved(left - box.left, bottom - box.bottom)

        # N plate up into the rail on TopMetal1
        plate_n = at("N")
        sheet.rect(TOP_METAL1, plate_n.left, plate_n.center().y, plate_n.right, RAIL_OVERLAP)

        # P plate straight up to the TopMetal2 tooth through TopVia2 cuts on the plate itself
        # A strip of TopMetal1 beside the N strip would add about 0.5 fF a unit across the tank.
        plate_p = at("P")
        y = plate_p.center().y
        pad = sheet.rect(TOP_METAL1, plate_p.right - PAD_WIDTH, y - PAD_HEIGHT // 2, plate_p.right,
                         y - PAD_HEIGHT // 2 + PAD_HEIGHT)
        sheet.cuts(TOP_VIA2, pad, TOP_VIA2_SIZE, TOP_VIA2_SPACE, TOP_VIA2_ENCLOSURE)
        sheet.rect(TOP_METAL2, pad.left, pad.bottom, pad.right, RAIL_OVERLAP)

        # BIAS up to its track
        bias_net = "HALF" if slot == DUMMY else f"BIAS{slot}"
        bias = at("BIAS")
        x = bias.center().x
        sheet.rect(METAL[3], x - 150, bias.center().y, x + 150, bias_y[bias_net])
        sheet.stack(x, bias_y[bias_net], 2, 3, TRACK_PADS)
        reach[bias_net] = max(reach.get(bias_net, x), x)

        # substrate tie down to the VSS rail
        tie = at("VSS")
        sheet.rect(METAL[1], tie.left, vss_y, tie.right, tie.bottom)

        # BIT along the gate bar to a drop left of the tie, down to its track or the VSS rail
        bit = at("BIT")
        drop = tie.left - 600
        sheet.rect(METAL[1], drop - 150, bit.bottom, bit.left, bit.top)
        y = bit.center().y
        if slot == DUMMY:
            sheet.rect(METAL[1], drop - 150, vss_y, drop + 150, y)
            continue
        net = f"B{slot}"
        sheet.stack(drop, y, 1, 3)
        sheet.rect(METAL[3], drop - 150, bit_y[net], drop + 150, y)
        sheet.stack(drop, bit_y[net], 2, 3, TRACK_PADS)
        reach[net] = max(reach.get(net, drop), drop)

    # tracks to the trunks
    right = (len(row) - 1) * pitch + box.width()
    tracks = {}
    for net, y in (*bias_y.items(), *bit_y.items()):
        if net not in reach:
            continue
        sheet.rect(METAL[2], trunk_x[net] - 200, y - TRACK_WIDTH // 2, reach[net] + 200, y + TRACK_WIDTH // 2)
        sheet.stack(trunk_x[net], y, 2, 3, TRACK_PADS)
        tracks[net] = y
    sheet.rect(METAL[1], trunk_x["VSS"] - 200, vss_y - 200, right, vss_y + 200)
    sheet.stack(trunk_x["VSS"], vss_y, 1, 3)
    tracks["VSS"] = vss_y
    return {"tracks": tracks, "right": right, "bottom": min(bit_y.values()) - 400}


def gate_pad(sheet, device, below):
    # poly pad off one end of a long gate, contacted and joined on Metal1 to the drain strip
    gate = sorted(set(device.shapes(POLY)), key=lambda box: box.left)[0]
    strips = sorted(set(device.shapes(METAL[1])), key=lambda box: box.left)
    source, drain = strips[0], strips[-1]
    x = gate.center().x
    y = gate.bottom - 400 if below else gate.top + 400
    sheet.rect(POLY, gate.left, min(y, gate.bottom), gate.right, max(y, gate.top))
    sheet.square(POLY, x, y, 300)
    sheet.square(CONTACT, x, y, CONTACT_SIZE)
    sheet.rect(METAL[1], x - 180, y - 180, drain.right, y + 180)
    sheet.rect(METAL[1], drain.left, min(y - 180, drain.bottom), drain.right, max(y + 180, drain.top))
    return source, drain


def draw_end(sheet, sizes, vss_y, rail_bottom, rail_top, trunk_x, connect):
    drivers, half = sizes["drivers"], sizes["half"]

    # inverter row below the rails, its VSS rail in line with that of the lower row
    inverter_height = round((drivers["nmos_w_um"] + drivers["pmos_w_um"]) * 1000) + 1100
    bottom = vss_y + 900
    half_y = bottom + inverter_height + 500
    inverters, left = [], 2000
    for k in range(BITS):
        inverters.append(draw_inverter(sheet, drivers, 1, left, bottom))
        left = inverters[-1]["right"] + INVERTER_GAP

    # the lower half-rail diode in the inverters' well, drain and gate on VSS
    diode_params = {"w": microns(half["pmos_w_um"]), "l": microns(half["pmos_l_um"]), "ng": "1"}
    diode_cell = sheet.kit_cell("pmos", diode_params)
    diode_activ = diode_cell.bbox_per_layer(sheet.layer((1, 0)))
    diode_bottom = bottom + round(drivers["nmos_w_um"] * 1000) + 1100
    down = sheet.place(diode_cell, db.Trans(left - diode_activ.left, diode_bottom - diode_activ.bottom))
    source, drain = gate_pad(sheet, down, below=True)
    sheet.rect(METAL[1], source.left, source.top, source.right, half_y)
    sheet.rect(METAL[1], drain.left, vss_y, drain.right, drain.bottom)
    row_right = down.box.right + 600

    for inverter in inverters:
        for strip in inverter["nmos_sources"]:
            sheet.rect(METAL[1], strip.left, vss_y, strip.right, strip.bottom)
        for strip in inverter["pmos_sources"]:
            sheet.rect(METAL[1], strip.left, strip.top, strip.right, half_y)

    # ties under both rails along the whole row
    for x in range(2000, row_right - 600, TAP_PITCH):
        sheet.device("ptap1", {"w": "0.78u", "l": "0.78u"}, x - 30, vss_y - 730)
        sheet.device("ntap1", {"w": "1u", "l": "1u"}, x - 240, half_y + 100 - 240)
    last_tap = x
    well_bottom = min(min(inverter["pmos_box"].bottom for inverter in inverters), down.box.bottom)
    well_top = half_y + 1340
    sheet.rect(NWELL, 2000 - 310, well_bottom, max(row_right, last_tap + 1240), well_top)
    sheet.rect(NBL, 2000 - 240, half_y - 140, last_tap + 1240, well_top)

    vss = sheet.rect(METAL[1], 2000 - 800, vss_y - 200, trunk_x["VSS"] + 200, vss_y + 200)
    sheet.stack(trunk_x["VSS"], vss_y, 1, 3)
    connect("VSS", vss_y)
    sheet.rect(METAL[1], 2000 - 800, half_y - 200, trunk_x["HALF"] + 200, half_y + 200)
    sheet.stack(trunk_x["HALF"], half_y, 1, 3)
    connect("HALF", half_y)
    sheet.port("VSS", 1, vss)

    # the upper half-rail diode in its own well above, gate and drain down to the HALF rail
    up_bottom = well_top + WELL_SPACE + 1000
    up = sheet.place(diode_cell, db.Trans(2000 - diode_activ.left, up_bottom - diode_activ.bottom))
    source, drain = gate_pad(sheet, up, below=True)
    sheet.rect(METAL[1], drain.left, half_y, drain.right, drain.bottom)
    vdd_y = up.box.top + 500
    sheet.rect(METAL[1], source.left, source.top, source.right, vdd_y)
    up_taps = range(2000, up.box.right, TAP_PITCH)
    for x in up_taps:
        sheet.device("ntap1", {"w": "1u", "l": "1u"}, x - 240, vdd_y + 100 - 240)
    sheet.rect(NBL, 2000 - 240, vdd_y - 140, up_taps[-1] + 1240, vdd_y + 1340)
    sheet.rect(NWELL, 2000 - 310, up_bottom - 1000, max(up.box.right, up_taps[-1] + 1240) + 310, vdd_y + 1340)
    vdd = sheet.rect(METAL[1], 2000 - 800, vdd_y - 200, max(up.box.right, up_taps[-1] + 1000), vdd_y + 200)
    sheet.port("VDD", 1, vdd)

    # inputs rise and outputs fall on Metal3 to Metal4 lines that run to their trunks
    lines_top = vdd_y + 2300
    for k, inverter in enumerate(inverters):
        pad = inverter["pad"]
        sheet.port(f"B{k}", 1, pad)
        x, y = pad.center().x, pad.center().y
        line = lines_top + k * LINE_PITCH
        sheet.stack(x, y, 1, 3)
        sheet.rect(METAL[3], x - 150, y, x + 150, line)
        sheet.stack(x, line, 3, 4)
        sheet.rect(METAL[4], x - 150, line - 150, trunk_x[f"B{k}"] + 150, line + 150)
        sheet.stack(trunk_x[f"B{k}"], line, 3, 4)
        connect(f"B{k}", line)

        output = inverter["output"]
        line = vss_y - 1000 - k * LINE_PITCH
        sheet.rect(METAL[3], output.x - 150, line, output.x + 150, output.y)
        sheet.stack(output.x, line, 3, 4)
        sheet.rect(METAL[4], output.x - 150, line - 150, trunk_x[f"BIAS{k}"] + 150, line + 150)
        sheet.stack(trunk_x[f"BIAS{k}"], line, 3, 4)
        connect(f"BIAS{k}", line)
    if lines_top + BITS * LINE_PITCH > rail_bottom - 1000:
        raise InputError("the inverters and the half-rail diodes do not fit under the rails")

    # half-rail capacitor above the rails, its top plate on HALF and its bottom plate on VSS
    cap_params = {"w": microns(half["cap_w_um"]), "l": microns(half["cap_l_um"])}
    cap_cell = sheet.kit_cell("cmim", cap_params)
    cap_box = cap_cell.bbox()
    cap = sheet.place(cap_cell, db.Trans(2000 - cap_box.left, rail_top + TOP_METAL1_SPACE + 1000 - cap_box.bottom))
    plate = cap.shapes(METAL[5])[0]
    top = cap.shapes(TOP_METAL1)[0]
    half_line = top.center().y
    sheet.rect(TOP_METAL1, top.right - 500, half_line - 1000, trunk_x["HALF"] + 1000, half_line + 1000)
    sheet.square(TOP_VIA1, trunk_x["HALF"], half_line, TOP_VIA1_SIZE)
    sheet.stack(trunk_x["HALF"], half_line, 3, 5, {5: 1000})
    connect("HALF", half_line)
    vss_line = plate.bottom + 300
    sheet.stack(plate.right - 300, vss_line, 4, 5)
    sheet.rect(METAL[4], plate.right - 500, vss_line - 150, trunk_x["VSS"] + 150, vss_line + 150)
    sheet.stack(trunk_x["VSS"], vss_line, 3, 4)
    connect("VSS", vss_line)
    right = max(inverters[-1]["right"], row_right, cap.box.right, up.box.right) + END_MARGIN
    return right


def build(cell, unit, sizes):
    sheet = Sheet(cell)
    placed, ports = unit_cell(sheet, unit_of(cell), unit)
    lower, upper = row_map()

    # rows drawn with the rail's edge at y = 0, the trunks at x < 0
    trunk_x = {net: -TRUNK_GAP - index * TRACK_PITCH for index, net in enumerate(TRUNK_NETS)}
    rows, row_cells = [], []
    for index, row in enumerate((lower, upper)):
        row_cells.append(sheet.layout.create_cell(f"{cell}_row{index}"))
        with inside(row_cells[-1], sheet):
            rows.append(draw_row(sheet, placed, ports, row, trunk_x))
    row_bottom = min(row["bottom"] for row in rows)

    # reach of each trunk
    spans = {}

    def connect(net, y):
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))

    # The end block's extent sets where the rows start, so it is drawn once aside to measure it.
    rail_bottom = -row_bottom + END_MARGIN
    rail_top = rail_bottom + RAIL_WIDTH
    vss_y = rail_bottom + rows[0]["tracks"]["VSS"]
    probe = Sheet(cell)
    end_right = draw_end(probe, sizes, vss_y, rail_bottom, rail_top, {net: 0 for net in TRUNK_NETS},
                         lambda net, y: None)
    origin = end_right + TRUNK_GAP + len(TRUNK_NETS) * TRACK_PITCH + TRUNK_GAP
    trunks = {net: origin + x for net, x in trunk_x.items()}
    draw_end(sheet, sizes, vss_y, rail_bottom, rail_top, trunks, connect)

    # rows below and above the rails, the upper one mirrored onto the rails' top edge
    sheet.place(row_cells[0], db.Trans(origin, rail_bottom))
    sheet.place(row_cells[1], db.Trans(db.Trans.M0, origin, rail_top))
    for index, row in enumerate(rows):
        for net, y in row["tracks"].items():
            connect(net, rail_bottom + y if index == 0 else rail_top - y)

    # trunks
    for net, (low, high) in spans.items():
        x = trunks[net]
        sheet.rect(METAL[3], x - TRUNK_WIDTH // 2, low - 200, x + TRUNK_WIDTH // 2, high + 200)

    # rails along the whole cell, with the ports at the far end
    length = origin + max(row["right"] for row in rows) + END_MARGIN
    sheet.rect(TOP_METAL1, 0, rail_bottom, length, rail_top)
    sheet.rect(TOP_METAL2, 0, rail_bottom, length, rail_top)
    end = db.Box(length - RAIL_WIDTH, rail_bottom, length, rail_top)
    sheet.port("P", 7, end)
    sheet.port("N", 6, end)

    # origin at the lower left corner, as in the unit cells
    box = sheet.top.bbox()
    sheet.top.transform(db.Trans(-box.left, -box.bottom))
    return sheet


def main(cell, out, units_design, core_design):
    if not out:
        raise InputError("no output file given (-rd out=PATH)")
    unit = load_units(Path(units_design))[unit_of(cell)]
    sizes = load_drivers(Path(core_design))
    build(cell, unit, sizes).write(out)


if __name__ == "__main__":
    try:
        main(globals().get("cell", ""), globals().get("out", ""), globals().get("units", str(UNITS_FILE)),
             globals().get("core", str(CORE_FILE)))
    except InputError as error:
        sys.stderr.write(f"layout/bank.py: {error}\n")
        sys.exit(1)
