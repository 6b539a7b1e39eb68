import klayout.db as db

from sheet import CONTACT, CONTACT_SIZE, GAP, METAL, POLY, microns


def draw_fine_unit(sheet, unit, top_level=5):
    params = {"w": microns(unit["device_w_um"]), "l": microns(unit["device_l_um"]), "ng": "1"}
    pitch = sheet.kit_cell("nmos", params).bbox().width() + GAP

    # The gate pads lift the gate poly of a minimum device above the 0.09 um2 of Gat.e,
    # and the BITN bar does the same for the Metal1 of its source and drain (M1.d).
    strips, pads = [], []
    for index in range(2):
        device = sheet.device("nmos", params, index * pitch, 500)
        gate = device.shapes(POLY)[0]
        strips += device.shapes(METAL[1])

        # gate pad above the channel
        x, pad_y = gate.center().x, max(strip.top for strip in strips) + 370
        sheet.rect(POLY, gate.left, gate.top, gate.right, pad_y)
        sheet.square(POLY, x, pad_y, 300)
        sheet.square(CONTACT, x, pad_y, CONTACT_SIZE)
        sheet.stack(x, pad_y, 1, top_level, {1: 310, 5: 400})
        pads.append(db.Point(x, pad_y))

    # BITN joins every source and drain below the channels
    bar_top = gate.bottom - 300
    for strip in strips:
        sheet.rect(METAL[1], strip.left, bar_top, strip.right, strip.top)
    bitn = sheet.rect(METAL[1], strips[0].left, bar_top - 200, strips[-1].right, bar_top)

    # substrate tie beside the devices
    tap = sheet.device("ptap1", {"w": "0.78u", "l": "0.78u"}, 2 * pitch, bitn.bottom)
    return {"pads": pads, "bitn": bitn, "tie": tap.shapes(METAL[1])[-1]}
