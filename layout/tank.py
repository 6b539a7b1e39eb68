import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rosctank.errors import InputError
from rosctank.tank import TANK_FILE, inductor_params, load_tank

sys.path.insert(0, str(ROOT / "layout"))

from sheet import METAL, PIN, VIA, Sheet

IND, IND_TEXT = (27, 0), (27, 25)
TOP_METAL1, TOP_METAL2, TOP_VIA2 = METAL[6], METAL[7], VIA[6]

# The rails are wider than the spiral track, since their loop inductance falls with width.
# They run down the gap between the spirals and end RAIL_CLEARANCE past them, where the banks begin.
RAIL_WIDTH = 10000
RAIL_CLEARANCE = 10000

TOP_METAL1_SPACE = 2000
TOP_VIA2_SIZE, TOP_VIA2_SPACE, TOP_VIA2_ENCLOSURE = 900, 1060, 500
TAP_SIDE = 780


def check_spiral(sheet, cell, inductor):
    given = cell.pcell_parameters_by_name()
    for key, floor in (("w_um", "Wmin"), ("s_um", "Smin")):
        least = float(str(given.get(floor, "0u")).rstrip("u"))
        if inductor[key] < least - 1e-9:
            raise InputError(f"inductor.{key} = {inductor[key]:g} um is under the inductor2 minimum of {least:g} um")

    # The PCell quietly draws its smallest spiral for a d under its minimum, so the drawn size is checked.
    turns, width, space = inductor["turns"], inductor["w_um"], inductor["s_um"]
    outer = inductor["d_um"] + 2 * turns * width + 2 * (turns - 1) * space
    drawn = cell.bbox_per_layer(sheet.layer(TOP_METAL2)).width() * sheet.layout.dbu
    if abs(drawn - outer) > 0.05:
        raise InputError(f"the inductor2 PCell drew a spiral {drawn:g} um across where d = {inductor['d_um']:g} um "
                         f"gives {outer:g} um; d is under its minimum for w = {width:g} um and {turns} turns")


def spiral_leads(sheet, cell):
    marker = cell.bbox_per_layer(sheet.layer(IND))
    if cell.bbox().empty() or marker.empty():
        raise InputError("the kit's inductor2 PCell drew nothing for these sizes")
    texts = {shape.text_string: shape.text_pos for shape in cell.shapes(sheet.layer(IND_TEXT)).each() if shape.is_text()}
    pins = [shape.bbox() for shape in cell.shapes(sheet.layer((IND[0], PIN))).each()]
    leads = {}
    for name in ("LA", "LB"):
        found = [pin for pin in pins if name in texts and pin.contains(texts[name])]
        if len(found) != 1:
            raise InputError(f"the kit's inductor2 PCell has no pin {name}")
        leads[name] = found[0]
    if any(lead.center().y > marker.bottom + lead.height() for lead in leads.values()):
        raise InputError("the kit's inductor2 PCell no longer draws its leads at the bottom edge")
    return marker, leads


def place_spiral(sheet, cell, marker, leads, edge, turn):
    # Each spiral is turned so that its leads face the gap between the two, on the x axis.
    # The right one is the mirror image of the left, so that LA lands on P and N alike.
    axis = (leads["LA"].center().x + leads["LB"].center().x) // 2
    rotated = db.Trans(turn, 0, 0)
    face = (rotated * marker).right if edge < 0 else (rotated * marker).left
    middle = (rotated * db.Point(axis, 0)).y
    move = db.Trans(turn, edge - face, -middle)
    sheet.place(cell, move)
    ends = sorted((move * lead for lead in leads.values()), key=lambda box: box.bottom)
    return (*ends, (move * marker).bottom)


def tank(name, design):
    sheet = Sheet(name)
    cell = sheet.kit_cell("inductor2", inductor_params(design))
    marker, leads = spiral_leads(sheet, cell)
    check_spiral(sheet, cell, design["inductor"])
    track = leads["LA"].width()

    # spirals either side of a gap that holds the feeds and the VDD joint
    gap = 2 * (track + TOP_METAL1_SPACE + RAIL_WIDTH // 2)
    p_lead, left_joint, bottom = place_spiral(sheet, cell, marker, leads, -gap // 2, db.Trans.R90)
    n_lead, right_joint, _ = place_spiral(sheet, cell, marker, leads, gap // 2, db.Trans.M45)

    # VDD joint across the gap
    vdd = sheet.rect(TOP_METAL1, -gap // 2, left_joint.bottom, gap // 2, right_joint.top)
    sheet.port("VDD", 6, vdd)

    # P rises to TopMetal2 in the gap, N stays on TopMetal1
    rail_left, rail_right = -RAIL_WIDTH // 2, RAIL_WIDTH // 2
    landing = sheet.rect(TOP_METAL1, -gap // 2, p_lead.bottom, -gap // 2 + track, p_lead.top)
    sheet.cuts(TOP_VIA2, landing, TOP_VIA2_SIZE, TOP_VIA2_SPACE, TOP_VIA2_ENCLOSURE)
    sheet.rect(TOP_METAL2, landing.left, p_lead.bottom, rail_right, p_lead.top)
    sheet.rect(TOP_METAL1, rail_left, n_lead.bottom, gap // 2, n_lead.top)

    # rails, P on TopMetal2 over N on TopMetal1
    head = min(p_lead.top, n_lead.top)
    foot = bottom - RAIL_CLEARANCE
    sheet.rect(TOP_METAL2, rail_left, foot, rail_right, head)
    sheet.rect(TOP_METAL1, rail_left, foot, rail_right, head)

    # ports at the foot of the rails, where the banks and the gm cell join
    end = db.Box(rail_left, foot, rail_right, foot + RAIL_WIDTH)
    sheet.port("P", 7, end)
    sheet.port("N", 6, end)

    # The substrate under the spirals is their third terminal, so it is tied to VSS beside the rail foot.
    tap = sheet.device("ptap1", {"w": "0.78u", "l": "0.78u"}, rail_left - TOP_METAL1_SPACE - TAP_SIDE - 1000, foot)
    sheet.port("VSS", 1, tap.shapes(METAL[1])[-1])

    # origin at the lower left corner, as in the unit cells
    box = sheet.top.bbox()
    sheet.top.transform(db.Trans(-box.left, -box.bottom))
    return sheet


def main(out, design):
    if not out:
        raise InputError("no output file given (-rd out=PATH)")
    sheet = tank("tank", load_tank(Path(design)))
    sheet.write(out)


try:
    main(globals().get("out", ""), globals().get("design", str(TANK_FILE)))
except InputError as error:
    sys.stderr.write(f"layout/tank.py: {error}\n")
    sys.exit(1)
