import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rosctank.errors import InputError
from rosctank.gmcell import CORE_FILE, load_cell

sys.path.insert(0, str(ROOT / "layout"))

from sheet import CONTACT, CONTACT_SIZE, METAL, POLY, VIA, Sheet, microns

TOP_VIA1, TOP_VIA1_SIZE, TOP_VIA1_SPACE, TOP_VIA1_ENCLOSURE = VIA[5], 420, 420, 420
TOP_METAL1_SPACE = 1640
TOP_METAL1_WIDTH = 1640

# drain strips of the pair in common-centroid order, P for XPAIR_P and N for XPAIR_N
CENTROID = "PNNP"

# Metal2 buses across the pair's fingers, as fractions of the finger's width
BUS_SHARES = {"OUTN": 0.2, "TAIL": 0.5, "OUTP": 0.8}
STRIP_PADS = {1: (210, 290), 2: (210, 290)}
BUS_WIDTH = 400

GATE_REACH = 400
BAR = 300
STRAP = 260
ROW_GAP = 600
TAP_GAP = 810
TAP_PITCH = 2400
TAP_SIDE = 780
# The rail is as high as a ptap1's Metal1, since a lower rail leaves notches under M1.b beside the
# tail's source strips.
RAIL = 600
COLUMN_PITCH = 1600
TRACK = 300
PORT_HEIGHT = 3000
ROUTE_GAP = 800
FILTER_GAP = 600


def pair_params(pair):
    # two dummies, one at each end of the row
    finger = pair["w_um"] / pair["fingers"]
    count = 2 * pair["fingers"] + 2
    return {"w": microns(finger * count), "l": microns(pair["l_um"]), "ng": str(count)}


def strips_of(placed):
    return sorted(set(placed.shapes(METAL[1])), key=lambda box: box.left)


def gates_of(placed):
    return sorted(set(placed.shapes(POLY)), key=lambda box: box.left)


def gate_bar(sheet, left, right, bottom):
    bar = sheet.rect(POLY, left, bottom, right, bottom + BAR)
    sheet.contacts(bar.left, bar.bottom, bar.right, bar.top)
    middle = bar.center().y
    return sheet.rect(METAL[1], bar.left, middle - STRAP // 2, bar.right, middle + STRAP // 2)


def gate_pad(sheet, gate, y):
    # a single finger's gate lifted to a contacted poly pad at height y
    x = gate.center().x
    sheet.rect(POLY, gate.left, min(gate.top, y), gate.right, max(gate.bottom, y))
    sheet.square(POLY, x, y, 300)
    sheet.square(CONTACT, x, y, CONTACT_SIZE)
    return sheet.square(METAL[1], x, y, 300)


def draw_pair(sheet, pair):
    fingers = pair["fingers"]
    # Each side's fingers share drain strips two by two, so the row holds as many drain strips as
    # one side has fingers, laid in whole groups of the common-centroid order.
    if fingers % len(CENTROID):
        raise InputError(f"pair.fingers of {fingers} does not fill whole {CENTROID} groups of drain strips")
    device = sheet.device("nmos", pair_params(pair), 0, 0)
    strips, gates = strips_of(device), gates_of(device)
    activ_bottom, activ_top = strips[0].bottom, strips[0].top
    height = activ_top - activ_bottom

    # strip k lies left of finger k; the odd strips and both ends are the tail
    drains = {2 * (index + 1): CENTROID[index % len(CENTROID)] for index in range(fingers)}
    nets = {index: {"P": "OUTP", "N": "OUTN"}[drains[index]] if index in drains else "TAIL"
            for index in range(len(strips))}
    bus_y = {net: activ_bottom + round(height * share) for net, share in BUS_SHARES.items()}
    for index, strip in enumerate(strips):
        sheet.stack(strip.center().x, bus_y[nets[index]], 1, 2, STRIP_PADS)
    buses = {}
    for net, y in bus_y.items():
        xs = [strip.center().x for index, strip in enumerate(strips) if nets[index] == net]
        buses[net] = sheet.rect(METAL[2], min(xs) - 105, y - BUS_WIDTH // 2, max(xs) + 105, y + BUS_WIDTH // 2)

    # XPAIR_P's gates (OUTN) rise to a bar above the row, XPAIR_N's (OUTP) fall to one below
    active = gates[1:-1]
    owner = [drains[2 * ((index + 2) // 2)] for index in range(len(active))]
    upper = [gate for gate, side in zip(active, owner) if side == "P"]
    lower = [gate for gate, side in zip(active, owner) if side == "N"]
    top_bar = gates[0].top + GATE_REACH
    bottom_bar = gates[0].bottom - GATE_REACH
    for gate in upper:
        sheet.rect(POLY, gate.left, gate.top, gate.right, top_bar)
    for gate in lower:
        sheet.rect(POLY, gate.left, bottom_bar, gate.right, gate.bottom)
    straps = {"OUTN": gate_bar(sheet, upper[0].left, upper[-1].right, top_bar),
              "OUTP": gate_bar(sheet, lower[0].left, lower[-1].right, bottom_bar - BAR)}

    # The dummies' gates are tied to their outer strips, which are the tail, so lvs drops them as shorted.
    for gate, strip in ((gates[0], strips[0]), (gates[-1], strips[-1])):
        pad_y = gate.bottom - GATE_REACH + BAR // 2
        pad = gate_pad(sheet, gate, pad_y)
        sheet.rect(METAL[1], strip.left, pad_y - 150, strip.right, strip.bottom)
        sheet.rect(METAL[1], min(strip.left, pad.left), pad_y - 150, max(strip.right, pad.right), pad_y + 150)
    return {"device": device, "buses": buses, "straps": straps, "bus_y": bus_y}


def tie_dummy(sheet, gate, strips, pad_y):
    # a dummy's gate tied to both its strips, which share one net, so lvs drops it as shorted
    pad = gate_pad(sheet, gate, pad_y)
    for strip in strips:
        sheet.rect(METAL[1], strip.left, min(strip.bottom, pad_y - 150), strip.right, max(strip.top, pad_y + 150))
    return sheet.rect(METAL[1], min(strips[0].left, pad.left), pad_y - 150, max(strips[-1].right, pad.right),
                      pad_y + 150)


def mirror_params(tail, fingers):
    return {"w": microns(tail["diode_w_um"] * fingers), "l": microns(tail["diode_l_um"]), "ng": str(fingers)}


def place_mirror(sheet, tail, fingers, left, activ_bottom):
    cell = sheet.kit_cell("nmos", mirror_params(tail, fingers))
    activ = cell.bbox_per_layer(sheet.layer((1, 0)))
    device = sheet.place(cell, db.Trans(left - activ.left, activ_bottom - activ.bottom))
    return device, strips_of(device), gates_of(device)


def draw_tail(sheet, tail, left, activ_bottom):
    # The tail's fingers lie between two dummies. Strip k of a tail finger is VSS for odd k and the
    # tail for even k, and each dummy takes the net of its inner strip.
    copies = tail["copies"]
    device, strips, gates = place_mirror(sheet, tail, copies + 2, left, activ_bottom)
    nets = ["VSS"] + ["VSS" if index % 2 else "TAIL" for index in range(1, copies + 2)]
    nets.append(nets[-1])
    below = gates[0].bottom - GATE_REACH + BAR // 2
    tie_dummy(sheet, gates[0], strips[:2], below)
    tie_dummy(sheet, gates[-1], strips[-2:], below)

    # gates joined above, drains to the tail bus across the middle, sources down to the rail
    active = gates[1:-1]
    bar_bottom = active[0].top + GATE_REACH // 2
    for gate in active:
        sheet.rect(POLY, gate.left, gate.top, gate.right, bar_bottom)
    strap = gate_bar(sheet, active[0].left, active[-1].right, bar_bottom)
    middle = (strips[0].bottom + strips[0].top) // 2
    drains = [strip for index, strip in enumerate(strips[1:-1], start=1) if nets[index] == "TAIL"]
    for strip in drains:
        sheet.stack(strip.center().x, middle, 1, 2, STRIP_PADS)
    bus = sheet.rect(METAL[2], drains[0].center().x - 105, middle - BUS_WIDTH // 2, drains[-1].center().x + 105,
                     middle + BUS_WIDTH // 2)
    sources = [strip for strip, net in zip(strips, nets) if net == "VSS"]
    return {"device": device, "strap": strap, "bus": bus, "sources": sources}


def draw_diode(sheet, tail, left, activ_bottom, pad_y):
    # the diode between two dummies, the left one on VSS with the source and the right one on IBIAS
    device, strips, gates = place_mirror(sheet, tail, 3, left, activ_bottom)
    tie_dummy(sheet, gates[0], strips[:2], gates[0].bottom - GATE_REACH + BAR // 2)
    pad = gate_pad(sheet, gates[1], pad_y)
    joint = tie_dummy(sheet, gates[2], strips[2:], pad_y)
    joint = sheet.rect(METAL[1], pad.left, joint.bottom, joint.right, joint.top)
    return {"device": device, "sources": strips[:2], "joint": joint}


def vertical(sheet, x, low, high, bottom_level=2, top_level=3):
    sheet.stack(x, low, bottom_level, 3)
    sheet.rect(METAL[3], x - TRACK // 2, min(low, high), x + TRACK // 2, max(low, high))
    if top_level > 3:
        sheet.stack(x, high, 3, top_level)


def build(cell):
    pair, tail, filter_ = cell["pair"], cell["tail"], cell["filter"]
    sheet = Sheet("gm_cell")

    # pair row at the origin, its drains up to the ports above
    drawn = draw_pair(sheet, pair)
    row = drawn["device"].box
    straps = drawn["straps"]
    centre = (row.left + row.right) // 2
    columns = [centre + (index - 4) * COLUMN_PITCH for index in range(9)]
    roles = ["OUTP", "TAIL", "OUTN"] * 3
    for name in ("OUTN", "OUTP"):
        strap = straps[name]
        if not all(strap.left + 200 <= x <= strap.right - 200 for x, role in zip(columns, roles) if role != "TAIL"):
            raise InputError(f"the pair's {name} gate bar is too short for its columns")

    # ports: OUTP and OUTN side by side on TopMetal1, each fed on Metal4 and Metal5
    port_bottom = straps["OUTN"].top + 1200
    port_top = port_bottom + PORT_HEIGHT
    levels = {"OUTP": port_bottom + 800, "OUTN": port_top - 800}
    half = (row.right - row.left - TOP_METAL1_SPACE) // 2
    sides = {"OUTP": (row.left, row.left + half), "OUTN": (row.right - half, row.right)}
    for name, (left, right) in sides.items():
        sheet.rect(METAL[4], row.left, levels[name] - 300, row.right, levels[name] + 300)
        plate = sheet.rect(METAL[5], left, port_bottom, right, port_top)
        for x in range(left + 800, right - 400, 1600):
            sheet.stack(x, levels[name], 4, 5)
        pad = sheet.rect(METAL[6], left, port_bottom, right, port_top)
        sheet.cuts(TOP_VIA1, plate, TOP_VIA1_SIZE, TOP_VIA1_SPACE, TOP_VIA1_ENCLOSURE)
        sheet.port(name, 6, pad)

    # columns: OUTP from its gate bar below and its bus, OUTN from its bus and its gate bar above
    bus_y = drawn["bus_y"]
    for x, role in zip(columns, roles):
        if role == "OUTP":
            sheet.stack(x, straps["OUTP"].center().y, 1, 2)
            vertical(sheet, x, straps["OUTP"].center().y, levels["OUTP"], 2, 4)
            sheet.stack(x, bus_y["OUTP"], 2, 3)
        elif role == "OUTN":
            vertical(sheet, x, bus_y["OUTN"], levels["OUTN"], 2, 4)
            sheet.stack(x, straps["OUTN"].center().y, 1, 3)

    # tail row below the pair, centred on it, and the diode at its right end
    tail_cell = sheet.kit_cell("nmos", mirror_params(tail, tail["copies"] + 2))
    tail_activ = tail_cell.bbox_per_layer(sheet.layer((1, 0)))
    tail_poly = tail_cell.bbox_per_layer(sheet.layer(POLY))
    strap_top = tail_poly.top - tail_activ.top + GATE_REACH // 2 + BAR
    tail_bottom = straps["OUTP"].bottom - (STRAP // 2 - BAR // 2) - ROW_GAP - strap_top - tail_activ.height()
    tail_left = centre - tail_activ.width() // 2
    drawn_tail = draw_tail(sheet, tail, tail_left, tail_bottom)
    for x, role in zip(columns, roles):
        if role == "TAIL":
            vertical(sheet, x, drawn_tail["bus"].center().y, bus_y["TAIL"])
            sheet.stack(x, bus_y["TAIL"], 2, 3)
    gate_y = drawn_tail["strap"].center().y
    diode = draw_diode(sheet, tail, drawn_tail["device"].box.right + 1200, tail_bottom, gate_y)

    # VSS rail under both, with substrate ties along it
    rail_y = tail_bottom - TAP_GAP - TAP_SIDE // 2
    rail_left = tail_left - 600
    rail_right = diode["device"].box.right + 600
    rail = sheet.rect(METAL[1], rail_left, rail_y - RAIL // 2, rail_right, rail_y + RAIL // 2)
    for source in drawn_tail["sources"] + diode["sources"]:
        sheet.rect(METAL[1], source.left, rail_y, source.right, source.bottom)
    for x in range(rail_left + 300, rail_right - TAP_SIDE, TAP_PITCH):
        sheet.device("ptap1", {"w": microns(TAP_SIDE / 1000), "l": microns(TAP_SIDE / 1000)}, x - 30,
                     rail_y - TAP_SIDE // 2 - 30)
    sheet.port("VSS", 1, rail)

    # filter below the rail: the capacitor at the left, the resistor at the right with its ends up
    routes = {"IBIAS": rail_y - RAIL // 2 - ROUTE_GAP - 200, "TAIL_GATE": rail_y - RAIL // 2 - 2 * ROUTE_GAP - 200}
    cap_params = {"w": microns(filter_["cap_w_um"]), "l": microns(filter_["cap_l_um"])}
    cap_box = sheet.kit_cell("cmim", cap_params).bbox()
    cap_top = routes["TAIL_GATE"] - 200 - ROUTE_GAP
    cap = sheet.device("cmim", cap_params, rail_left, cap_top - cap_box.height())
    bottom_plate = cap.shapes(METAL[5])[0]
    top_plate = cap.shapes(METAL[6])[0]

    # bottom plate up to the rail on Metal5
    vss_right = columns[0] - 1000
    sheet.rect(METAL[5], bottom_plate.left, bottom_plate.top - 600, vss_right, rail_y + RAIL // 2)
    for x in range(rail_left + 600, vss_right - 400, 3000):
        sheet.stack(x, rail_y, 1, 5)

    # top plate out to a landing right of the bottom plate
    landing_x = bottom_plate.right + 300 + 310
    landing_y = top_plate.top - TOP_METAL1_WIDTH // 2
    sheet.rect(METAL[6], top_plate.right - 1000, landing_y - TOP_METAL1_WIDTH // 2, landing_x + 820,
               landing_y + TOP_METAL1_WIDTH // 2)
    sheet.square(TOP_VIA1, landing_x, landing_y, TOP_VIA1_SIZE)
    sheet.stack(landing_x, landing_y, 2, 5)
    sheet.rect(METAL[2], landing_x - 200, landing_y, landing_x + 200, routes["TAIL_GATE"])

    resistor_params = {"w": microns(filter_["resistor_w_um"]), "l": microns(filter_["resistor_l_um"]),
                       "b": str(filter_["resistor_bends"])}
    resistor_box = sheet.kit_cell("rppd", resistor_params).bbox()
    resistor = sheet.device("rppd", resistor_params, landing_x + 820 + FILTER_GAP,
                            cap_top - resistor_box.height(), db.Trans.R180)
    ends = sorted(resistor.shapes(METAL[1]), key=lambda box: box.left)
    if len(ends) != 2 or abs(ends[0].bottom - ends[1].bottom) > 50:
        raise InputError(f"the rppd ends must lie side by side, which takes an odd number of bends, "
                         f"not {filter_['resistor_bends']}")

    # resistor's left end and the top plate to the tail gate, its right end to the diode
    tail_gate_x = drawn_tail["strap"].right - 400
    if tail_gate_x + 200 + ROUTE_GAP > ends[1].center().x - 200:
        raise InputError(f"a tail of {tail['copies']} copies reaches past the filter's resistor, where the tail "
                         "gate's route would cross the diode's and short the resistor")
    for end, net in zip(ends, ("TAIL_GATE", "IBIAS")):
        x, y = end.center().x, end.center().y
        sheet.stack(x, y, 1, 2, {1: (end.width(), end.height())})
        sheet.rect(METAL[2], x - 200, y, x + 200, routes[net])
    sheet.rect(METAL[2], tail_gate_x - 200, routes["TAIL_GATE"] - 200, ends[0].center().x + 200,
               routes["TAIL_GATE"] + 200)
    vertical(sheet, tail_gate_x, routes["TAIL_GATE"], gate_y)
    sheet.stack(tail_gate_x, gate_y, 1, 3)
    ibias_x = diode["joint"].center().x
    sheet.rect(METAL[2], ibias_x - 200, routes["IBIAS"] - 200, ends[1].center().x + 200, routes["IBIAS"] + 200)
    vertical(sheet, ibias_x, routes["IBIAS"], gate_y)
    sheet.stack(ibias_x, gate_y, 1, 3)
    sheet.port("IBIAS", 1, diode["joint"])
    return sheet


def main(out, design):
    if not out:
        raise InputError("no output file given (-rd out=PATH)")
    build(load_cell(Path(design))).write(out)


try:
    main(globals().get("out", ""), globals().get("design", str(CORE_FILE)))
except InputError as error:
    sys.stderr.write(f"layout/gm_cell.py: {error}\n")
    sys.exit(1)
