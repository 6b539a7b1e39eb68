import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rosctank.clockbuffer import BUFFER_FILE, CELL, load_design
from rosctank.errors import InputError

sys.path.insert(0, str(ROOT / "layout"))

from sheet import ACTIV, CONTACT, CONTACT_SIZE, METAL, POLY, VIA, Sheet, microns, snap

NWELL, NBL = (31, 0), (32, 0)
TOP_VIA1, TOP_VIA1_SIZE = VIA[5], 420
LANDING, ISLAND = 1640, 620
CHANNEL_UM = 0.13

# heights from y = 0, the joint of each stage's two coupling capacitors and its drain bar
DEVICE_GAP = 600
BAR_GAP, BAR = 400, 300
RAIL_GAP, RAIL = 700, 600
DRAIN_BAR = 250
STRAP = 300
WIRE = 240
WELL_MARGIN = 310
TAP_SIDE = 780
NTAP_SIDE = 1000
BAND_GAP = 600
# Metal5 sidewall to the filter and joint plates loads the driving node, so they keep 3 um away.
CAP_GAP = 3000
LINE = 600

# across a stage, from the right edge of its capacitors
LANDING_OFFSET = 610
RESISTOR_OFFSET = 160
RESISTOR_GAP = 420
PAD_OFFSET = 450
STACK_CLEARANCE = 400
PLATE_CLEARANCE = 310
BIAS_GAP = 600
STRAP_GAP = 1200

PADS = {1: 400}

# the design file's entry for each resistor's bends, and the resistor's name in messages
BENDS = {"gate_p_resistor": ("gate_resistor.bends", "PMOS gate resistor"),
         "filter_resistor": ("bias_filter.resistor_bends", "VBP filter resistor"),
         "gate_n_resistor": ("feedback.gate_bends", "NMOS gate resistor"),
         "out_resistor": ("feedback.out_bends", "output resistor"),
         "pull_up": ("feedback.pull_up_bends", "pull-up resistor"),
         "bias_resistor": ("bias.resistor_bends", "bias resistor")}


def mos_params(width_um, fingers):
    return {"w": microns(width_um), "l": microns(CHANNEL_UM), "ng": str(fingers)}


def cap_params(side_um):
    return {"w": microns(side_um), "l": microns(side_um)}


def resistor_params(width_um, length_um, bends):
    return {"w": microns(width_um), "l": microns(length_um), "b": str(bends)}


def check_fingers(name, width_um, fingers):
    # The kit's PCell leaves out the contacts of a finger under 0.3 um that is off the 10 nm grid.
    width = width_um * 1000 / fingers
    if width < 300 and abs(width - 10 * round(width / 10)) > 1e-6:
        raise InputError(f"{name} has fingers of {width:g} nm, which the kit's PCell draws without contacts")


def plan(design):
    stages = []
    for index, stage in enumerate(design["stages"]):
        check_fingers(f"stages[{index}] NMOS", stage["nmos_w_um"], stage["nmos_fingers"])
        check_fingers(f"stages[{index}] PMOS", stage["pmos_w_um"], stage["pmos_fingers"])
        stages.append({
            "nmos": mos_params(stage["nmos_w_um"], stage["nmos_fingers"]),
            "pmos": mos_params(stage["pmos_w_um"], stage["pmos_fingers"]),
            "coupling_n": cap_params(stage["coupling_n_um"]),
            "coupling_p": cap_params(stage["coupling_p_um"]),
        })
    bias, bias_filter = design["bias"], design["bias_filter"]
    feedback, gate = design["feedback"], design["gate_resistor"]
    check_fingers("the bias diode", bias["diode_w_um"], bias["diode_fingers"])
    return {
        "stages": stages,
        "diode": mos_params(bias["diode_w_um"], bias["diode_fingers"]),
        "bias_resistor": resistor_params(bias["resistor_w_um"], bias["resistor_l_um"], bias["resistor_bends"]),
        "bypass": {"w": microns(bias["bypass_w_um"]), "l": microns(bias["bypass_l_um"])},
        "filter_resistor": resistor_params(bias_filter["resistor_w_um"], bias_filter["resistor_l_um"],
                                           bias_filter["resistor_bends"]),
        "filter_cap": {"w": microns(bias_filter["cap_w_um"]), "l": microns(bias_filter["cap_l_um"])},
        "out_resistor": resistor_params(feedback["out_w_um"], feedback["out_l_um"], feedback["out_bends"]),
        "gate_n_resistor": resistor_params(feedback["gate_w_um"], feedback["gate_l_um"], feedback["gate_bends"]),
        "pull_up": resistor_params(feedback["pull_up_w_um"], feedback["pull_up_l_um"], feedback["pull_up_bends"]),
        "joint_cap": {"w": microns(feedback["cap_w_um"]), "l": microns(feedback["cap_l_um"])},
        "gate_p_resistor": resistor_params(gate["w_um"], gate["l_um"], gate["bends"]),
    }


def strips_of(placed):
    return sorted(set(placed.shapes(METAL[1])), key=lambda box: box.left)


def gates_of(placed):
    return sorted(set(placed.shapes(POLY)), key=lambda box: box.left)


class Buffer:
    def __init__(self, parts):
        self.sheet = Sheet(CELL)
        self.parts = parts

    def cell(self, name, params):
        return self.sheet.kit_cell(name, params)

    def box(self, name, params):
        return self.cell(name, params).bbox()

    def activ(self, name, params):
        return self.cell(name, params).bbox_per_layer(self.sheet.layer(ACTIV))

    def top_metal(self, params):
        return self.cell("cmim", params).bbox_per_layer(self.sheet.layer(METAL[6]))

    def resistor(self, role, left, edge, ends_up):
        # A resistor turned ends up hangs from edge, and one turned ends down stands on it.
        params = self.parts[role]
        height = self.box("rppd", params).height()
        bottom = edge - height if ends_up else edge
        placed = self.sheet.device("rppd", params, left, bottom, db.Trans.R180 if ends_up else db.Trans.R0)
        ends = strips_of(placed)
        if len(ends) != 2 or abs(ends[0].center().y - ends[1].center().y) > 50:
            key, name = BENDS[role]
            raise InputError(f"{key} of {params['b']} puts the ends of the {name} on opposite sides, but it is "
                             f"drawn with both ends on one side, which takes an odd number of bends")
        return placed, [end.center() for end in ends]

    def landing(self, x, y, low, plate):
        # A top plate reaches its TopVia1 on a TopMetal1 tab beside the capacitor's bottom plate.
        sheet = self.sheet
        half = LANDING // 2
        edge = plate.right - LANDING if x > plate.right else plate.left
        sheet.rect(METAL[6], min(edge, x - half), y - half, max(edge + LANDING, x + half), y + half)
        if y - half < plate.bottom or y + half > plate.top:
            sheet.rect(METAL[6], edge, min(plate.bottom, y - half), edge + LANDING, max(plate.top, y + half))
        sheet.square(TOP_VIA1, x, y, TOP_VIA1_SIZE)
        sheet.stack(x, y, low, 5, {**PADS, 5: ISLAND})

    def wire(self, level, points):
        half = WIRE // 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            self.sheet.rect(METAL[level], min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half,
                            max(y0, y1) + half)

    def line(self, level, y, left, right, height=400):
        return self.sheet.rect(METAL[level], left, y - height // 2, right, y + height // 2)


def rows(buffer):
    parts = buffer.parts
    stages = parts["stages"]
    nmos_reach = max(buffer.activ("nmos", stage["nmos"]).height() for stage in stages)
    pmos_reach = max([buffer.activ("pmos", stage["pmos"]).height() for stage in stages]
                     + [buffer.activ("pmos", parts["diode"]).height()])
    level = {"bar_n": -DEVICE_GAP - nmos_reach - BAR_GAP - BAR // 2,
             "bar_p": DEVICE_GAP + pmos_reach + BAR_GAP + BAR // 2}
    level["vss"] = level["bar_n"] - BAR // 2 - RAIL_GAP - RAIL // 2
    level["vdd"] = level["bar_p"] + BAR // 2 + RAIL_GAP + RAIL // 2
    level["well_bottom"] = DEVICE_GAP - WELL_MARGIN
    level["ntap"] = level["vdd"] - RAIL // 2 - 30
    level["well_top"] = level["ntap"] + NTAP_SIDE + 240
    level["upper"] = level["well_top"] + BAND_GAP
    level["lower"] = level["vss"] - TAP_SIDE // 2 - 30 - BAND_GAP

    # Each stage's coupling pair meets at y = 0. A pair whose TopMetal1 plates would lie under the
    # 1.64 um space of TM1.b is spread apart, and Metal5 fills the gap.
    columns = []
    for stage in stages:
        n_box, p_box = buffer.box("cmim", stage["coupling_n"]), buffer.box("cmim", stage["coupling_p"])
        n_plate, p_plate = buffer.top_metal(stage["coupling_n"]), buffer.top_metal(stage["coupling_p"])
        spread = max(0, LANDING - (n_box.top - n_plate.top) - (p_plate.bottom - p_box.bottom))
        columns.append({"n_box": n_box, "p_box": p_box, "low": -(spread // 2), "high": spread - spread // 2,
                        "width": max(n_box.width(), p_box.width())})
    filter_box, joint_box = buffer.box("cmim", parts["filter_cap"]), buffer.box("cmim", parts["joint_cap"])
    upper_body = max(buffer.box("rppd", parts[role]).height() for role in ("gate_p_resistor", "filter_resistor"))
    lower_body = max(buffer.box("rppd", parts[role]).height() for role in ("gate_n_resistor", "out_resistor"))
    level["filter_top"] = max(max(column["high"] + column["p_box"].height() for column in columns) + CAP_GAP
                              + filter_box.height(), level["upper"] + upper_body)
    level["joint_bottom"] = min(min(column["low"] - column["n_box"].height() for column in columns) - CAP_GAP
                                - joint_box.height(), level["lower"] - lower_body)
    level["pull_up"] = level["joint_bottom"] - LINE - BAND_GAP

    def pair(first, second):
        return (RESISTOR_OFFSET + buffer.box("rppd", parts[first]).width() + RESISTOR_GAP
                + buffer.box("rppd", parts[second]).width() + PLATE_CLEARANCE)

    level["resistors"] = max(pair("gate_p_resistor", "filter_resistor"), pair("gate_n_resistor", "out_resistor"),
                             RESISTOR_OFFSET + buffer.box("rppd", parts["pull_up"]).width() + PLATE_CLEARANCE)
    return level, columns


def gate_row(buffer, device, bar_y, rail_y, pad_x, landing_x, plate):
    # gate fingers to a poly bar on the rail side, contacted at its inner end and strapped to the landing
    sheet = buffer.sheet
    gates, strips = gates_of(device), strips_of(device)
    for gate in gates:
        sheet.rect(POLY, gate.left, bar_y, gate.right, gate.bottom if bar_y < 0 else gate.top)
    sheet.rect(POLY, pad_x - 200, bar_y - BAR // 2, gates[-1].right, bar_y + BAR // 2)
    sheet.square(CONTACT, pad_x, bar_y, CONTACT_SIZE)
    sheet.square(METAL[1], pad_x, bar_y, 400)
    sheet.rect(METAL[1], landing_x - 200, bar_y - STRAP // 2, pad_x, bar_y + STRAP // 2)
    buffer.landing(landing_x, bar_y, 1, plate)

    # sources out to the rail, drains in to the drain bar
    for number, strip in enumerate(strips):
        reach = 0 if number % 2 else rail_y
        sheet.rect(METAL[1], strip.left, min(strip.bottom, reach), strip.right, max(strip.top, reach))
    return strips[1::2]


def draw_stage(buffer, level, column, stage, left, driving, last):
    sheet, parts = buffer.sheet, buffer.parts
    n_activ, p_activ = buffer.activ("nmos", stage["nmos"]), buffer.activ("pmos", stage["pmos"])
    activ_width = max(n_activ.width(), p_activ.width())
    region = max(level["resistors"],
                 LANDING_OFFSET + PAD_OFFSET + activ_width + STACK_CLEARANCE + PLATE_CLEARANCE)
    cap_right = left + column["width"]
    landing_x = cap_right + LANDING_OFFSET
    drain_x = cap_right + region - PLATE_CLEARANCE

    # coupling pair, bottom plates on the driving node and joined across the middle
    n_cap = sheet.device("cmim", stage["coupling_n"], cap_right - column["n_box"].width(),
                         column["low"] - column["n_box"].height())
    p_cap = sheet.device("cmim", stage["coupling_p"], cap_right - column["p_box"].width(), column["high"])
    n_plate = n_cap.shapes(METAL[5])[0]
    if column["high"] > column["low"]:
        sheet.rect(METAL[5], left, column["low"] - 300, cap_right, column["high"] + 300)
    if driving is not None:
        sheet.square(METAL[5], driving["x"], 0, ISLAND)

        # the previous output resistor straight into this pair's bottom plate
        tap = driving["out_end"]
        if n_plate.bottom + 400 <= tap.y <= n_plate.top - 400:
            buffer.wire(2, [(tap.x, tap.y), (n_plate.left + 300, tap.y)])
            sheet.stack(n_plate.left + 300, tap.y, 2, 5, PADS)
        else:
            buffer.wire(2, [(tap.x, tap.y), (tap.x, 0)])
            sheet.rect(METAL[2], tap.x - WIRE // 2, -PADS[1] // 2, driving["x"], PADS[1] // 2)

    # inverter, close to the next stage's capacitors so that its drain node stays short
    inverter_left = drain_x - STACK_CLEARANCE - activ_width
    nmos = sheet.place(buffer.cell("nmos", stage["nmos"]),
                       db.Trans(snap(inverter_left - n_activ.left), snap(-DEVICE_GAP - n_activ.top)))
    pmos = sheet.place(buffer.cell("pmos", stage["pmos"]),
                       db.Trans(snap(inverter_left - p_activ.left), snap(DEVICE_GAP - p_activ.bottom)))
    pad_x = inverter_left - PAD_OFFSET
    drains = gate_row(buffer, nmos, level["bar_n"], level["vss"], pad_x, landing_x, n_cap.shapes(METAL[6])[0])
    drains += gate_row(buffer, pmos, level["bar_p"], level["vdd"], pad_x, landing_x, p_cap.shapes(METAL[6])[0])
    sheet.rect(METAL[1], min(strip.left for strip in drains), -DRAIN_BAR // 2, drain_x + 145, DRAIN_BAR // 2)
    sheet.stack(drain_x, 0, 1, 3 if last else 5, PADS)

    # PMOS gate resistor over the landing, the filter resistor beside it hanging from the VBP line
    gate_p, (gp_end, vb_end) = buffer.resistor("gate_p_resistor", cap_right + RESISTOR_OFFSET, level["upper"], False)
    filter_height = buffer.box("rppd", parts["filter_resistor"]).height()
    filter_resistor, (vb_top, vbp_end) = buffer.resistor("filter_resistor", gate_p.box.right + RESISTOR_GAP,
                                                         level["upper"] + filter_height, True)
    sheet.stack(gp_end.x, gp_end.y, 1, 2, PADS)
    buffer.wire(2, [(gp_end.x, gp_end.y), (gp_end.x, level["bar_p"]), (landing_x, level["bar_p"])])
    between = (gate_p.box.right + filter_resistor.box.left) // 2
    for end in (vb_end, vb_top):
        sheet.stack(end.x, end.y, 1, 2, PADS)
    buffer.wire(2, [(vb_end.x, vb_end.y), (between, vb_end.y), (between, vb_top.y), (vb_top.x, vb_top.y)])
    sheet.stack(vbp_end.x, vbp_end.y, 1, 3, PADS)

    # filter capacitor above the pair, its top plate on the filter node
    filter_box = buffer.box("cmim", parts["filter_cap"])
    filter_cap = sheet.device("cmim", parts["filter_cap"], cap_right - filter_box.width(),
                              level["filter_top"] - filter_box.height())
    plate = filter_cap.shapes(METAL[6])[0]
    filter_y = plate.bottom + LANDING // 2
    buffer.landing(landing_x, filter_y, 2, plate)
    buffer.wire(2, [(landing_x, filter_y), (between, filter_y)])

    # NMOS gate and output resistors hanging under the VSS rail
    gate_n, (gn_end, j_end) = buffer.resistor("gate_n_resistor", cap_right + RESISTOR_OFFSET, level["lower"], True)
    out, (j_next, out_end) = buffer.resistor("out_resistor", gate_n.box.right + RESISTOR_GAP, level["lower"], True)
    sheet.stack(gn_end.x, gn_end.y, 1, 2, PADS)
    buffer.wire(2, [(gn_end.x, gn_end.y), (gn_end.x, level["bar_n"]), (landing_x, level["bar_n"])])
    sheet.stack(out_end.x, out_end.y, 1, 2, PADS)
    if last:
        buffer.wire(2, [(out_end.x, out_end.y), (out_end.x, 0)])
        sheet.rect(METAL[2], out_end.x - WIRE // 2, -PADS[1] // 2, drain_x, PADS[1] // 2)
    sheet.rect(METAL[1], j_end.x - 230, min(j_end.y, j_next.y) - 150, j_next.x + 230, max(j_end.y, j_next.y) + 150)

    # joint capacitor under the pair on the VSS band, the pull-up under the gate resistor
    joint_box = buffer.box("cmim", parts["joint_cap"])
    joint = sheet.device("cmim", parts["joint_cap"], cap_right - joint_box.width(), level["joint_bottom"])
    plate = joint.shapes(METAL[6])[0]
    joint_y = plate.top - LANDING // 2
    buffer.landing(landing_x, joint_y, 2, plate)
    joint_x = (gate_n.box.right + out.box.left) // 2
    sheet.stack(joint_x, j_end.y, 1, 2, PADS)
    buffer.wire(2, [(landing_x, joint_y), (joint_x, joint_y), (joint_x, j_end.y)])
    _, (ju_end, vdd_end) = buffer.resistor("pull_up", cap_right + RESISTOR_OFFSET, level["pull_up"], True)
    sheet.stack(ju_end.x, ju_end.y, 1, 2, PADS)
    buffer.wire(2, [(ju_end.x, ju_end.y), (ju_end.x, joint_y), (landing_x, joint_y)])
    sheet.stack(vdd_end.x, vdd_end.y, 1, 3, PADS)

    return {"right": cap_right + region, "x": drain_x, "out_end": out_end, "ptap": nmos.box.center().x,
            "pmos": pmos.move * p_activ, "vbp": vbp_end, "vddb": vdd_end, "input": p_cap.shapes(METAL[5])[0]}


def draw_bias(buffer, level, left):
    # bias diode in the PMOS row, its gate and drain joined on Metal1 and taken up to the VBP line
    sheet, parts = buffer.sheet, buffer.parts
    activ = buffer.activ("pmos", parts["diode"])
    diode_left = left + LANDING_OFFSET + PAD_OFFSET
    diode = sheet.place(buffer.cell("pmos", parts["diode"]),
                        db.Trans(snap(diode_left - activ.left), snap(DEVICE_GAP - activ.bottom)))
    pad_x = diode_left - PAD_OFFSET
    gates, strips = gates_of(diode), strips_of(diode)
    bar_y, vdd_y = level["bar_p"], level["vdd"]
    for gate in gates:
        sheet.rect(POLY, gate.left, gate.top, gate.right, bar_y)
    sheet.rect(POLY, pad_x - 200, bar_y - BAR // 2, gates[-1].right, bar_y + BAR // 2)
    sheet.square(CONTACT, pad_x, bar_y, CONTACT_SIZE)
    sheet.square(METAL[1], pad_x, bar_y, 400)
    for number, strip in enumerate(strips):
        reach = 0 if number % 2 else vdd_y
        sheet.rect(METAL[1], strip.left, min(strip.bottom, reach), strip.right, max(strip.top, reach))
    sheet.rect(METAL[1], pad_x - STRAP // 2, -DRAIN_BAR // 2, strips[1::2][-1].right, DRAIN_BAR // 2)
    sheet.rect(METAL[1], pad_x - STRAP // 2, 0, pad_x + STRAP // 2, bar_y)
    sheet.stack(pad_x, 0, 1, 3, PADS)

    # bypass capacitor above the diode, its bottom plate on the VDDB band and its top plate on VBP
    bypass_box = buffer.box("cmim", parts["bypass"])
    bypass = sheet.device("cmim", parts["bypass"], left + LANDING_OFFSET + ISLAND,
                          level["filter_top"] - bypass_box.height())
    if bypass.box.bottom < level["well_top"] + BAND_GAP:
        raise InputError("the bias bypass capacitor is taller than the space over the bias diode, which the filter "
                         "capacitors and resistors above the PMOS row set")
    return {"diode": diode.move * activ, "vbp_x": pad_x, "bypass": bypass,
            "right": max(diode.box.right, bypass.box.right)}


def build(design):
    parts = plan(design)
    buffer = Buffer(parts)
    sheet = buffer.sheet
    level, columns = rows(buffer)

    # the chain, IN at the left and CK at the right
    drawn, left, driving = [], 0, None
    for index, (stage, column) in enumerate(zip(parts["stages"], columns)):
        result = draw_stage(buffer, level, column, stage, left, driving, index == len(columns) - 1)
        drawn.append(result)
        left, driving = result["right"], result
    plate = drawn[0]["input"]
    sheet.port("IN", 5, db.Box(plate.left, plate.bottom + 600, plate.left + 600,
                               min(plate.top - 600, plate.bottom + 2600)))
    sheet.port("CK", 3, sheet.square(METAL[3], driving["x"], 0, 600))

    # bias diode and bypass right of the chain
    bias = draw_bias(buffer, level, left + BIAS_GAP)
    bypass_plate = bias["bypass"].shapes(METAL[6])[0]
    vbp_y = drawn[0]["vbp"].y
    landing_x = bias["bypass"].box.left - LANDING_OFFSET
    buffer.landing(landing_x, vbp_y, 3, bypass_plate)
    vdd_strap = bias["right"] + STRAP_GAP
    vss_strap = vdd_strap + STRAP_GAP

    # bias resistor, standing right of the supply straps from the VBP line down to VSS
    params = parts["bias_resistor"]
    box = buffer.box("rppd", params)
    cell = buffer.cell("rppd", params)
    ends = sorted(set(cell.shapes(sheet.layer(METAL[1])).each()), key=lambda shape: shape.bbox().bottom)
    if len(ends) != 2 or ends[1].bbox().bottom - ends[0].bbox().top < box.height() // 2:
        key, name = BENDS["bias_resistor"]
        raise InputError(f"{key} of {params['b']} puts both ends of the {name} on one side, but it is drawn "
                         f"straight down from VBP to VSS, which takes an even number of bends")
    top_end = ends[1].bbox().center().y - box.bottom
    resistor = sheet.device("rppd", params, vss_strap + STRAP_GAP, vbp_y - top_end)
    upper, lower = sorted((end.center() for end in strips_of(resistor)), key=lambda point: -point.y)
    sheet.stack(upper.x, upper.y, 1, 3, PADS)
    sheet.stack(lower.x, lower.y, 1, 2, PADS)

    # VBP line along the top of the filter resistors, and the diode's drop to it
    buffer.line(3, vbp_y, drawn[0]["vbp"].x - 200, upper.x + 200)
    buffer.wire(3, [(bias["vbp_x"], 0), (bias["vbp_x"], vbp_y)])

    # rails over and under the inverters, with the well and its ties
    first = drawn[0]["input"].left
    vdd = buffer.line(1, level["vdd"], first, vdd_strap + 300, RAIL)
    vss = buffer.line(1, level["vss"], first, vss_strap + 300, RAIL)
    for stage in drawn:
        sheet.device("ptap1", {"w": microns(TAP_SIDE / 1000), "l": microns(TAP_SIDE / 1000)},
                     stage["ptap"] - TAP_SIDE // 2 - 30, level["vss"] - TAP_SIDE // 2 - 30)

    # Each PMOS has a well of its own, so that no well lies under a coupling capacitor's bottom plate.
    for activ in [stage["pmos"] for stage in drawn] + [bias["diode"]]:
        centre = activ.center().x
        half = max(activ.width() // 2 + WELL_MARGIN, NTAP_SIDE // 2 + 240 + 1000)
        well = sheet.rect(NWELL, centre - half, level["well_bottom"], centre + half, level["well_top"])
        sheet.device("ntap1", {"w": microns(NTAP_SIDE / 1000), "l": microns(NTAP_SIDE / 1000)},
                     centre - NTAP_SIDE // 2 - 240, level["ntap"] - 240)

        # The kit's deck grows a buried layer 1 um inside the well and the ntap1 draws one of its own.
        # A strip from the tie to the well's top keeps their union a rectangle (NBL.a).
        sheet.rect(NBL, well.left + 1000, level["ntap"] - 240, well.right - 1000, well.top)
    sheet.port("VDDB", 1, vdd)
    sheet.port("VSS", 1, vss)

    # supply bands: filter and bypass plates on VDDB above, joint plates on VSS below, pull-ups on VDDB
    vdd_band = sheet.rect(METAL[5], first, level["filter_top"], vdd_strap + 310, level["filter_top"] + LINE)
    vss_band = sheet.rect(METAL[5], first, level["joint_bottom"] - LINE, vss_strap + 310, level["joint_bottom"])
    pull_up_y = drawn[0]["vddb"].y
    buffer.line(3, pull_up_y, drawn[0]["vddb"].x - 200, vdd_strap + 200)

    # VDDB strap on Metal4 from the pull-up line to the band, VSS strap on Metal2 from the rail to the band
    vdd_band_y, vss_band_y = vdd_band.center().y, vss_band.center().y
    sheet.rect(METAL[4], vdd_strap - 200, pull_up_y, vdd_strap + 200, vdd_band_y)
    sheet.stack(vdd_strap, pull_up_y, 3, 4, PADS)
    sheet.stack(vdd_strap, level["vdd"], 1, 4, PADS)
    sheet.stack(vdd_strap, vdd_band_y, 4, 5, PADS)
    sheet.rect(METAL[2], vss_strap - 200, min(vss_band_y, lower.y), vss_strap + 200, level["vss"])
    sheet.stack(vss_strap, level["vss"], 1, 2, PADS)
    sheet.stack(vss_strap, vss_band_y, 2, 5, PADS)
    buffer.wire(2, [(lower.x, lower.y), (vss_strap, lower.y)])
    return sheet


def main(out, design):
    if not out:
        raise InputError("no output file given (-rd out=PATH)")
    build(load_design(Path(design))).write(out)


try:
    main(globals().get("out", ""), globals().get("design", str(BUFFER_FILE)))
except InputError as error:
    sys.stderr.write(f"layout/clock_buffer.py: {error}\n")
    sys.exit(1)
