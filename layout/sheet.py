import importlib
import os
from pathlib import Path

import klayout.db as db

from rosctank.errors import InputError

LIBRARY = "SG13_dev"

METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
PIN, TEXT = 2, 25
ACTIV, POLY, CONTACT = (1, 0), (5, 0), (6, 0)

VIA_SIZE = 190
PAD = {1: 290, 2: 400, 3: 400, 4: 400, 5: 620}
TOP_METAL_WIDTH = 1640
CONTACT_SIZE, CONTACT_SPACE, CONTACT_POLY = 160, 180, 70
GAP = 400
RUN = 240
GRID = 5


def snap(value):
    return GRID * round(value / GRID)


def microns(value):
    return f"{value:g}u"


def kit_library():
    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        return library

    folders = [folder for folder in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep) if folder]
    if not any((Path(folder) / "python" / "sg13g2_pycell_lib").is_dir() for folder in folders):
        raise InputError(f"KLAYOUT_PATH ({os.pathsep.join(folders) or 'unset'}) holds no folder of the kit's "
                         f"PCell library {LIBRARY}")

    # KLayout reports the kit's failure at start-up but carries on without the library. Importing
    # it once more recovers the kit's message, and the drawing stops whether or not that import works.
    try:
        importlib.import_module("sg13g2_pycell_lib")
    except BaseException as error:
        raise InputError(f"the kit's PCell library {LIBRARY} did not load: "
                         f"{type(error).__name__}: {error}") from None
    raise InputError(f"the kit's PCell library {LIBRARY} did not load when KLayout started, "
                     "although a second import worked; KLayout's message above gives the first failure")


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, left, bottom, right, top):
        # An odd capacitor side puts half-grid centres in the arithmetic, so every edge is snapped.
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        box = db.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.top.shapes(self.layer(spec)).insert(box)
        return box

    def square(self, spec, x, y, side):
        half = side // 2
        return self.rect(spec, x - half, y - half, x - half + side, y - half + side)

    def kit_cell(self, name, params):
        library = kit_library()
        if library.layout().pcell_declaration(name) is None:
            raise InputError(f"the kit library {LIBRARY} has no PCell {name}")
        cell = self.layout.create_cell(name, LIBRARY, params)
        if cell is None:
            raise InputError(f"the kit library {LIBRARY} did not draw its PCell {name}")
        return cell

    def device(self, name, params, left, bottom, turn=db.Trans.R0):
        cell = self.kit_cell(name, params)
        box = db.Trans(turn, 0, 0) * cell.bbox()
        move = db.Trans(turn, snap(left - box.left), snap(bottom - box.bottom))
        return self.place(cell, move)

    def place(self, cell, move):
        self.top.insert(db.CellInstArray(cell.cell_index(), move))
        return Placed(self.layout, cell, move)

    def stack(self, x, y, low, high, pads=None):
        pads = {**PAD, **(pads or {})}
        for level in range(low, high + 1):
            width, height = pads[level] if isinstance(pads[level], tuple) else (pads[level], pads[level])
            self.rect(METAL[level], x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)
        for level in range(low, high):
            self.square(VIA[level], x, y, VIA_SIZE)

    def contacts(self, left, bottom, right, top):
        count = max(1, (right - left - 2 * CONTACT_POLY + CONTACT_SPACE) // (CONTACT_SIZE + CONTACT_SPACE))
        span = count * CONTACT_SIZE + (count - 1) * CONTACT_SPACE
        x = (left + right - span) // 2
        y = (bottom + top - CONTACT_SIZE) // 2
        for _ in range(count):
            self.rect(CONTACT, x, y, x + CONTACT_SIZE, y + CONTACT_SIZE)
            x += CONTACT_SIZE + CONTACT_SPACE

    def cuts(self, spec, box, size, space, enclosure):
        counts = [max(1, (extent - 2 * enclosure + space) // (size + space)) for extent in (box.width(), box.height())]
        spans = [count * size + (count - 1) * space for count in counts]
        left, bottom = (box.left + box.right - spans[0]) // 2, (box.bottom + box.top - spans[1]) // 2
        for column in range(counts[0]):
            for row in range(counts[1]):
                x, y = left + column * (size + space), bottom + row * (size + space)
                self.rect(spec, x, y, x + size, y + size)
        return counts[0] * counts[1]

    def port(self, name, level, box):
        number = METAL[level][0]
        self.rect((number, PIN), box.left, box.bottom, box.right, box.top)
        self.top.shapes(self.layer((number, TEXT))).insert(db.Text(name, db.Trans(snap(box.center().x), snap(box.center().y))))

    def write(self, path):
        for index in [cell.cell_index() for cell in self.layout.top_cells() if cell.cell_index() != self.top.cell_index()]:
            self.layout.delete_cell(index)
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        self.layout.write(str(path), options)


class Placed:
    def __init__(self, layout, cell, move):
        self.layout, self.cell, self.move = layout, cell, move
        self.box = move * cell.bbox()

    def shapes(self, spec):
        found = [self.move * shape.bbox() for shape in self.cell.shapes(self.layout.layer(*spec)).each() if shape.is_box()]
        return sorted(found, key=lambda box: (box.left, box.bottom))
