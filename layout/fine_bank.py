import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rosctank.design import UNITS_FILE, load_units
from rosctank.errors import InputError
from rosctank.finebank import BANK_FILE, BITS, CORE_FILE, DUMMY, bit_map, load_bank, load_drivers

sys.path.insert(0, str(ROOT / "layout"))

from fineunit import draw_fine_unit
from sheet import CONTACT, CONTACT_SIZE, METAL, POLY, VIA, Sheet, microns

NWELL, NBL = (31, 0), (32, 0)
TOP_VIA1, TOP_VIA1_SIZE = VIA[5], 420
TOP_METAL1_BUS = 2000

# BITN tracks below each row of units
TRACK_WIDTH, TRACK_PITCH = 280, 500
TRACK_MARGIN, UNIT_LIFT = 200, 250
TRACK_PADS = {2: (400, TRACK_WIDTH), 3: (300, 400)}

# trunks at the left of the array, one slot a bit and one for the dummy's VDD
TRUNK_WIDTH, TRUNK_PITCH = 300, 600
TRUNK_GAP = 1000
STEP_PITCH = 600
SLOTS = [*range(BITS), DUMMY]

INVERTER_GAP = 1600
TAP_PITCH = 2400


def inside(cell, sheet):
    class Drawing:
        def __enter__(self):
            self.saved, sheet.top = sheet.top, cell
            return sheet

        def __exit__(self, *_):
            sheet.top = self.saved
    return Drawing()


def draw_unit(sheet, unit, ring):
    # A ring unit keeps its gate stacks on Metal1 and Metal2 only and ties gates and BITN to its
    # ptap1, so the rails pass over it.
    drawn = draw_fine_unit(sheet, unit, 2 if ring else 5)
    pads, bitn, tie = drawn["pads"], drawn["bitn"], drawn["tie"]
    sheet.stack(tie.center().x, tie.center().y, 1, 2)

    if ring:
        sheet.rect(METAL[1], bitn.right, bitn.bottom, tie.right, bitn.top)
        sheet.rect(METAL[2], pads[0].x - 100, pads[0].y - 100, tie.center().x + 100, pads[0].y + 100)
        sheet.rect(METAL[2], tie.center().x - 100, tie.center().y, tie.center().x + 100, pads[0].y + 100)
    return drawn


def draw_inverter(sheet, drivers, fingers, left, bottom):
    # nmos below, pmos above, the fingers' gates joined by one poly bar with the input pad at the left
    nmos_params = {"w": microns(drivers["nmos_w_um"] * fingers), "l": microns(drivers["l_um"]), "ng": str(fingers)}
    pmos_params = {"w": microns(drivers["pmos_w_um"] * fingers), "l": microns(drivers["l_um"]), "ng": str(fingers)}
    nmos_cell, pmos_cell = sheet.kit_cell("nmos", nmos_params), sheet.kit_cell("pmos", pmos_params)
    nmos_activ = nmos_cell.bbox_per_layer(sheet.layer((1, 0)))
    pmos_activ = pmos_cell.bbox_per_layer(sheet.layer((1, 0)))
    nmos = sheet.place(nmos_cell, db.Trans(left - nmos_activ.left, bottom - nmos_activ.bottom))
    pmos_bottom = bottom + nmos_activ.height() + 1100
    pmos = sheet.place(pmos_cell, db.Trans(left - pmos_activ.left, pmos_bottom - pmos_activ.bottom))

    # the kit's pmos draws some shapes twice
    nmos_gates, pmos_gates = (sorted(set(device.shapes(POLY)), key=lambda box: box.left) for device in (nmos, pmos))
    for nmos_gate, pmos_gate in zip(nmos_gates, pmos_gates):
        sheet.rect(POLY, nmos_gate.left, nmos_gate.top, nmos_gate.right, pmos_gate.bottom)
    middle = (bottom + nmos_activ.height() + pmos_bottom) // 2
    input_x = left - 250
    sheet.rect(POLY, input_x, middle - 70, nmos_gates[-1].right, middle + 70)
    sheet.square(POLY, input_x, middle, 300)
    sheet.square(CONTACT, input_x, middle, CONTACT_SIZE)
    pad = sheet.square(METAL[1], input_x, middle, 360)

    # sources on the even strips, drains on the odd ones, the drains joined across the middle
    nmos_strips, pmos_strips = (sorted(set(device.shapes(METAL[1])), key=lambda box: box.left) for device in (nmos, pmos))
    for nmos_drain, pmos_drain in zip(nmos_strips[1::2], pmos_strips[1::2]):
        sheet.rect(METAL[1], nmos_drain.left, nmos_drain.bottom, pmos_drain.right, pmos_drain.top)
    first, last = nmos_strips[1], nmos_strips[-2]
    sheet.rect(METAL[1], first.left, middle - 125, last.right, middle + 125)
    output = db.Point(first.center().x, middle)
    sheet.stack(output.x, output.y, 1, 3, {1: (250, 330)})
    return {"pad": pad, "output": output, "nmos_sources": nmos_strips[0::2], "pmos_sources": pmos_strips[0::2],
            "pmos_box": pmos.box, "right": max(nmos.box.right, pmos.box.right)}


def build(bank, unit, drivers):
    sheet = Sheet("fine_bank")
    layout = sheet.layout
    switched, ring_cell = layout.create_cell("fine_bank_unit"), layout.create_cell("fine_bank_ring")
    with inside(switched, sheet):
        shape = draw_unit(sheet, unit, ring=False)
    with inside(ring_cell, sheet):
        draw_unit(sheet, unit, ring=True)

    column_pitch, row_pitch = round(bank["column_um"] * 1000), round(bank["row_um"] * 1000)
    unit_box = switched.bbox()
    grid = bit_map(bank)
    rows, columns, ring = bank["rows"], bank["columns"], bank["ring"]
    lines = max(len({cell for cell in row}) for row in grid)
    unit_bottom = TRACK_MARGIN + lines * TRACK_PITCH + UNIT_LIFT
    if unit_box.width() + 800 > column_pitch:
        raise InputError(f"pitch.column_um of {bank['column_um']:g} um leaves under 0.8 um beside a unit "
                         f"{unit_box.width() / 1000:g} um wide")
    if unit_bottom + unit_box.height() + TRACK_MARGIN + TRACK_PITCH // 2 > row_pitch:
        raise InputError(f"pitch.row_um of {bank['row_um']:g} um does not hold a unit "
                         f"{unit_box.height() / 1000:g} um high over {lines} BITN tracks")

    # trunks left of the array
    trunk_x = {slot: -TRUNK_GAP - (len(SLOTS) - 1 - index) * TRUNK_PITCH for index, slot in enumerate(SLOTS)}
    trunk_top = {slot: None for slot in SLOTS}
    total_columns, total_rows = columns + 2 * ring, rows + 2 * ring
    right = total_columns * column_pitch
    vss_x = right + TRUNK_GAP

    # Every other column is mirrored, so that the N gates of two columns face one shared rail in the
    # gap between them and the P gates of the next pair another, and P and N rails alternate.
    width = unit_box.width()

    def flipped(column):
        return (column - ring) % 2 == 1

    def at(column, local_x):
        left = column * column_pitch
        return left + width - local_x if flipped(column) else left + local_x

    def placement(column, y):
        left = column * column_pitch
        return db.Trans(db.Trans.M90, left + width, y) if flipped(column) else db.Trans(left, y)

    # units, their stubs onto the row's tracks, and the row's VSS line
    stub_x = (shape["bitn"].left + shape["bitn"].right) // 2
    for row in range(total_rows):
        base = row * row_pitch
        core_row = row - ring
        in_core = 0 <= core_row < rows
        slots = sorted({cell for cell in grid[core_row]}, key=SLOTS.index) if in_core else []
        track_y = {slot: base + TRACK_MARGIN + index * TRACK_PITCH + TRACK_PITCH // 2 for index, slot in enumerate(slots)}
        reach = {}
        for column in range(total_columns):
            core_column = column - ring
            y = base + unit_bottom
            if not (in_core and 0 <= core_column < columns):
                sheet.place(ring_cell, placement(column, y))
                continue
            sheet.place(switched, placement(column, y))
            slot = grid[core_row][core_column]
            top, stub = y + shape["bitn"].top, at(column, stub_x)
            sheet.rect(METAL[1], stub - 145, track_y[slot] - 145, stub + 145, top)
            sheet.stack(stub, track_y[slot], 1, 2, {1: (290, 290), **TRACK_PADS})
            reach[slot] = max(reach.get(slot, 0), stub + 145)
        for slot, y in track_y.items():
            sheet.rect(METAL[2], trunk_x[slot] - 200, y - TRACK_WIDTH // 2, reach[slot], y + TRACK_WIDTH // 2)
            sheet.stack(trunk_x[slot], y, 2, 3, TRACK_PADS)
            trunk_top[slot] = max(trunk_top[slot] or y, y)
        tie_y = base + unit_bottom + shape["tie"].center().y
        sheet.rect(METAL[2], 0, tie_y - 150, vss_x + 200, tie_y + 150)
        sheet.stack(vss_x, tie_y, 2, 3)
    vss_top = tie_y

    # inverters below the array, each output up to its own step, then across to its trunk
    steps = {k: -TRUNK_GAP - 400 - k * STEP_PITCH for k in range(BITS)}
    inverter_height = round((drivers["nmos_w_um"] + drivers["pmos_w_um"]) * 1000) + 1100
    inverter_top = min(steps.values()) - 6000
    inverter_bottom = inverter_top - inverter_height - 1600
    vdd_y, vss_y = inverter_bottom + inverter_height + 500, inverter_bottom - 900
    inverters, left = [], 1000
    for k in range(BITS):
        inverters.append(draw_inverter(sheet, drivers, drivers["fingers"][k], left, inverter_bottom))
        left = inverters[-1]["right"] + INVERTER_GAP
    first_left = 1000 - 800
    last_right = inverters[-1]["right"] + 600
    for k, inverter in enumerate(inverters):
        output = inverter["output"]
        sheet.rect(METAL[3], output.x - 150, output.y, output.x + 150, steps[k])
        sheet.stack(output.x, steps[k], 2, 3, TRACK_PADS)
        sheet.rect(METAL[2], trunk_x[k] - 200, steps[k] - TRACK_WIDTH // 2, output.x + 200, steps[k] + TRACK_WIDTH // 2)
        sheet.stack(trunk_x[k], steps[k], 2, 3, TRACK_PADS)
        sheet.rect(METAL[3], trunk_x[k] - TRUNK_WIDTH // 2, steps[k], trunk_x[k] + TRUNK_WIDTH // 2, trunk_top[k])
        sheet.port(f"FINE{k}", 1, inverter["pad"])

        # sources to the rails
        for source in inverter["nmos_sources"]:
            sheet.rect(METAL[1], source.left, vss_y, source.right, source.bottom)
        for source in inverter["pmos_sources"]:
            sheet.rect(METAL[1], source.left, source.top, source.right, vdd_y)

    # taps under both rails along the whole row
    for x in range(1000, last_right - 600, TAP_PITCH):
        sheet.device("ptap1", {"w": "0.78u", "l": "0.78u"}, x - 30, vss_y - 730)
        sheet.device("ntap1", {"w": "1u", "l": "1u"}, x - 240, vdd_y + 100 - 240)
    last_tap = x

    # supply rails of the inverters, the dummy's VDD trunk and the array's VSS trunk
    nwell_bottom = min(inverter["pmos_box"].bottom for inverter in inverters)
    sheet.rect(NWELL, 1000 - 310, nwell_bottom, max(last_right, last_tap + 1240), vdd_y + 1340)

    # One buried layer under the whole row of ntap1, since the ntap1's own are narrower apart than NBL.b.
    sheet.rect(NBL, 1000 - 240, vdd_y - 140, last_tap + 1240, vdd_y + 1340)
    vdd = sheet.rect(METAL[1], trunk_x[DUMMY] - 300, vdd_y - 200, last_right, vdd_y + 200)
    sheet.stack(trunk_x[DUMMY], vdd_y, 1, 3)
    sheet.rect(METAL[3], trunk_x[DUMMY] - TRUNK_WIDTH // 2, vdd_y, trunk_x[DUMMY] + TRUNK_WIDTH // 2, trunk_top[DUMMY])
    vss = sheet.rect(METAL[1], first_left, vss_y - 200, vss_x + 300, vss_y + 200)
    sheet.stack(vss_x, vss_y, 1, 3)
    sheet.rect(METAL[3], vss_x - 150, vss_y, vss_x + 150, vss_top)
    sheet.port("VDD", 1, vdd)
    sheet.port("VSS", 1, vss)

    # P and N rails on Metal5 in the gaps between columns, joined by TopMetal1 buses above and below
    array_top = total_rows * row_pitch
    buses = {"P": array_top + 1500, "N": min(steps.values()) - 3000}
    gap = column_pitch - width
    rails = {}
    for column in range(ring, ring + columns):
        for pad, net in zip(shape["pads"], ("P", "N")):
            pad_x = at(column, pad.x)
            left = column * column_pitch
            rail_x = left - gap // 2 if pad_x < left + width // 2 else left + width + gap // 2
            rails[rail_x] = net
            for row in range(ring, ring + rows):
                pad_y = row * row_pitch + unit_bottom + pad.y
                sheet.rect(METAL[5], min(pad_x, rail_x) - 200, pad_y - 200, max(pad_x, rail_x) + 200, pad_y + 200)
    first, last = (unit_bottom + shape["pads"][0].y + row * row_pitch for row in (ring, ring + rows - 1))
    for rail_x, net in rails.items():
        bus_y = buses[net]
        sheet.rect(METAL[5], rail_x - 200, min(first, bus_y), rail_x + 200, max(last, bus_y))
        sheet.square(METAL[5], rail_x, bus_y, 620)
        sheet.square(TOP_VIA1, rail_x, bus_y, TOP_VIA1_SIZE)
    for net, bus_y in buses.items():
        ends = [rail_x for rail_x, owner in rails.items() if owner == net]
        bus = sheet.rect(METAL[6], min(ends) - 1000, bus_y - TOP_METAL1_BUS // 2, max(ends) + 1000,
                         bus_y + TOP_METAL1_BUS // 2)
        sheet.port(net, 6, bus)
    return sheet


def main(out, design, units_design, core_design):
    if not out:
        raise InputError("no output file given (-rd out=PATH)")
    bank = load_bank(Path(design))
    unit = load_units(Path(units_design))["fine_unit"]
    drivers = load_drivers(Path(core_design))
    build(bank, unit, drivers).write(out)


# KLayout runs this file as __main__, and layout/bank.py imports it for its drawing.
if __name__ == "__main__":
    try:
        main(globals().get("out", ""), globals().get("design", str(BANK_FILE)),
             globals().get("units", str(UNITS_FILE)), globals().get("core", str(CORE_FILE)))
    except InputError as error:
        sys.stderr.write(f"layout/fine_bank.py: {error}\n")
        sys.exit(1)
