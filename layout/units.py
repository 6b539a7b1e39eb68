import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rosctank.design import UNITS_FILE, load_units
from rosctank.errors import InputError

sys.path.insert(0, str(ROOT / "layout"))

from fineunit import draw_fine_unit
from sheet import ACTIV, GAP, METAL, POLY, RUN, TOP_METAL_WIDTH, Sheet, microns


def check_fingers(unit):
    # The kit's nmos PCell leaves out the contacts of a finger under 0.3 um that is off the 10 nm grid.
    width = unit["switch_w_um"] * 1000 / int(unit["switch_fingers"])
    if width < 300 and abs(width - 10 * round(width / 10)) > 1e-6:
        raise InputError(f"a switch finger of {width:g} nm is under 0.3 um and off the 10 nm grid")


def resistor_params(unit):
    return {"w": microns(unit["resistor_w_um"]), "l": microns(unit["resistor_l_um"]),
            "b": str(int(unit["resistor_bends"]))}


def resistor(sheet, unit, left, bottom):
    placed = sheet.device("rppd", resistor_params(unit), left, bottom, db.Trans.R180)
    terminals = placed.shapes(METAL[1])

    # The kit's PCell draws the far contact of a three-bend rppd 20 nm off the near one.
    if len(terminals) != 2 or abs(terminals[0].bottom - terminals[1].bottom) > 50:
        raise InputError(f"the rppd ends must lie side by side, which takes an odd number of bends, "
                         f"not {unit['resistor_bends']}")
    return placed, terminals


def capacitor(sheet, params, left, bottom):
    placed = sheet.device("cmim", params, left, bottom)
    plate = placed.shapes(METAL[5])[0]
    top = placed.shapes(METAL[6])[0]
    return placed, plate, top


def top_plate(sheet, top):
    # A small capacitor's TopMetal1 is widened to the 1.64 um minimum width of the rule.
    width, height = max(top.width(), TOP_METAL_WIDTH), max(top.height(), TOP_METAL_WIDTH)
    centre = top.center()
    return sheet.rect(METAL[6], centre.x - width // 2, centre.y - height // 2,
                      centre.x - width // 2 + width, centre.y - height // 2 + height)


def switched_unit(name, unit):
    check_fingers(unit)
    sheet = Sheet(name)
    cap_params = {"w": microns(unit["cmim_w_um"]), "l": microns(unit["cmim_l_um"])}
    fingers = int(unit["switch_fingers"])
    switch_params = {"w": microns(unit["switch_w_um"]), "l": microns(unit["switch_l_um"]), "ng": str(fingers)}

    # sizes of the kit cells
    cap_box = sheet.kit_cell("cmim", cap_params).bbox()
    cap_top_metal = sheet.kit_cell("cmim", cap_params).bbox_per_layer(sheet.layer(METAL[6]))
    plate_gap = max(GAP, TOP_METAL_WIDTH - (cap_box.width() - max(cap_top_metal.width(), TOP_METAL_WIDTH)))
    resistor_height = sheet.kit_cell("rppd", resistor_params(unit)).bbox().height()
    switch_cell = sheet.kit_cell("nmos", switch_params)
    switch_box = switch_cell.bbox()
    switch_activ = switch_cell.bbox_per_layer(sheet.layer(ACTIV))

    # column of switch and capacitors, its top under the BIAS bus
    above_activ, below_bus = switch_box.top - switch_activ.top + 600, 900
    activ_bottom = max(1000, resistor_height - below_bus - cap_box.height() - above_activ - switch_activ.height())
    height = activ_bottom + switch_activ.height() + above_activ + cap_box.height() + below_bus

    # blocking resistors at both sides
    left_resistor, (bias_left, plate_p_terminal) = resistor(sheet, unit, 0, height - resistor_height)
    row_left = left_resistor.box.right + GAP
    middle = row_left + cap_box.width() + plate_gap // 2
    right_resistor, (plate_n_terminal, bias_right) = resistor(
        sheet, unit, middle + plate_gap // 2 + cap_box.width() + GAP, height - resistor_height)

    # switch in the middle, gates joined above the fingers
    switch = sheet.device("nmos", switch_params, middle - switch_box.width() // 2,
                          activ_bottom - (switch_activ.bottom - switch_box.bottom))
    strips = switch.shapes(METAL[1])
    gates = switch.shapes(POLY)
    activ_top = activ_bottom + switch_activ.height()
    poly_top = max(box.top for box in gates)
    bar = sheet.rect(POLY, gates[0].left - 150, poly_top, gates[-1].right + 150, poly_top + 300)
    sheet.contacts(bar.left, bar.bottom, bar.right, bar.top)
    bit = sheet.rect(METAL[1], bar.left, bar.center().y - 130, bar.right, bar.center().y + 130)
    sheet.port("BIT", 1, bit)

    # capacitors just above the switch
    cap_p, plate_p, top_p = capacitor(sheet, cap_params, row_left, bar.top + 300)
    cap_n, plate_n, top_n = capacitor(sheet, cap_params, middle + plate_gap // 2, bar.top + 300)
    sheet.port("P", 6, top_plate(sheet, top_p))
    sheet.port("N", 6, top_plate(sheet, top_n))

    # sources to PLATE_P along the top of the fingers
    # A narrow finger's source strip is lengthened over the field to meet the Metal1 area of M1.d.
    sources, drains = strips[0::2], strips[1::2]
    source_y = max((activ_bottom + activ_top) // 2, activ_top - 200)
    for strip in sources:
        if strip.area() < 90000:
            sheet.rect(METAL[1], strip.left, strip.top - 700, strip.right, strip.top)
        sheet.stack(strip.center().x, source_y, 1, 2, {1: (210, 290), 2: (210, 290)})
    plate_p_x = plate_p.right - 300
    sheet.rect(METAL[2], min(plate_p_x - 200, sources[0].center().x - 105), source_y - 200,
               sources[-1].center().x + 105, source_y + 200)

    # drains to PLATE_N below the fingers
    drain_y = activ_bottom - 600
    for strip in drains:
        sheet.rect(METAL[1], strip.left, drain_y - 145, strip.right, strip.top)
        sheet.stack(strip.center().x, drain_y, 1, 2, {1: (210, 290), 2: (210, 290)})
    plate_n_x = plate_n.left + 300
    sheet.rect(METAL[2], drains[0].center().x - 105, drain_y - 200,
               max(plate_n_x + 200, drains[-1].center().x + 105), drain_y + 200)

    # buses up to the bottom plates on Metal3
    plate_y = plate_p.bottom + 300
    sheet.stack(plate_p_x, source_y, 2, 3)
    sheet.rect(METAL[3], plate_p_x - 200, source_y, plate_p_x + 200, plate_y)
    sheet.stack(plate_p_x, plate_y, 3, 5)
    sheet.stack(plate_n_x, drain_y, 2, 3)
    sheet.rect(METAL[3], plate_n_x - 200, drain_y, plate_n_x + 200, plate_y)
    sheet.stack(plate_n_x, plate_y, 3, 5)

    # inner resistor ends to the top corners of the plates
    terminal_y = plate_p_terminal.center().y
    for terminal, plate, corner_x in ((plate_p_terminal, plate_p, plate_p.left + 300),
                                      (plate_n_terminal, plate_n, plate_n.right - 300)):
        x = terminal.center().x
        sheet.stack(x, terminal_y, 1, 2, {1: (terminal.width(), terminal.height())})
        sheet.rect(METAL[2], x, terminal_y - RUN // 2, corner_x, terminal_y + RUN // 2)
        sheet.rect(METAL[2], corner_x - RUN // 2, terminal_y + RUN // 2, corner_x + RUN // 2, plate.top - 300)
        sheet.stack(corner_x, plate.top - 300, 2, 5)

    # BIAS on Metal3 along the top
    for terminal in (bias_left, bias_right):
        sheet.stack(terminal.center().x, terminal_y, 1, 3, {1: (terminal.width(), terminal.height())})
    bias = sheet.rect(METAL[3], bias_left.center().x - 200, terminal_y - 200, bias_right.center().x + 200, terminal_y + 200)
    sheet.port("BIAS", 3, bias)

    # Each cell ties its own substrate to VSS, since LU.b wants a tie within 20 um of every NMOS.
    tap = sheet.device("ptap1", {"w": "0.78u", "l": "0.78u"}, switch.box.left - GAP - 840, drain_y - 200)
    sheet.port("VSS", 1, tap.shapes(METAL[1])[-1])
    return sheet


def fine_unit(name, unit):
    sheet = Sheet(name)
    drawn = draw_fine_unit(sheet, unit)
    for net, pad in zip(("P", "N"), drawn["pads"]):
        sheet.port(net, 5, db.Box(pad.x - 200, pad.y - 200, pad.x + 200, pad.y + 200))
    sheet.port("BITN", 1, drawn["bitn"])
    sheet.port("VSS", 1, drawn["tie"])
    return sheet


BUILDERS = {"msb_unit": switched_unit, "lsb_unit": switched_unit, "fine_unit": fine_unit}


def main(cell, out, design):
    if cell not in BUILDERS:
        raise InputError(f"unknown cell '{cell}'; the cells are {', '.join(BUILDERS)}")
    if not out:
        raise InputError("no output file given (-rd out=PATH)")
    units = load_units(Path(design))
    sheet = BUILDERS[cell](cell, units[cell])
    sheet.write(out)


# KLayout runs this file as __main__, and layout/bank.py imports it for its drawing.
if __name__ == "__main__":
    try:
        main(globals().get("cell", ""), globals().get("out", ""), globals().get("design", str(UNITS_FILE)))
    except InputError as error:
        sys.stderr.write(f"layout/units.py: {error}\n")
        sys.exit(1)
