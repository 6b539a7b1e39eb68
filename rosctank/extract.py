import argparse
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from .errors import InputError, SimulationError

PORTS = {"tank": ("P", "N", "VDD", "VSS")}

# GDS layer numbers of Metal1 to TopMetal2, and the kit's marker of an inductor's pins
METALS = (8, 10, 30, 50, 67, 126, 134)
DRAWING, PIN, TEXT = 0, 2, 25
IND_PIN, IND_TEXT = (27, 2), (27, 25)
INDUCTOR_PARAMETERS = ("w", "s", "d", "nr_r")

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkg])?[a-z]*", re.I)


def magicrc() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def number(text: str) -> float:
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(text)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


@dataclass
class Inductor:
    name: str
    params: dict
    ports: dict
    nets: dict = field(default_factory=dict)


@dataclass
class Abstract:
    cell: str
    labels: dict
    inductors: list


def inductor_params(cell) -> dict:
    found = cell.pcell_parameters_by_name() if cell.is_proxy() or cell.is_pcell_variant() else {}
    params = {}
    for key in INDUCTOR_PARAMETERS:
        if key not in found:
            raise InputError(f"the inductor2 cell '{cell.name}' carries no PCell parameter {key}; "
                             "the GDS must keep KLayout's PCell context")
        try:
            value = number(str(found[key])) * (1 if key == "nr_r" else 1e6)
        except ValueError:
            raise InputError(f"the inductor2 parameter {key} = '{found[key]}' is not a number") from None
        if value <= 0:
            raise InputError(f"the inductor2 parameter {key} = '{found[key]}' must be positive")
        params[key] = value
    if params["nr_r"] != int(params["nr_r"]):
        raise InputError(f"the inductor2 parameter nr_r = {params['nr_r']:g} is not a whole number of turns")
    return params


def inductor_pins(layout, cell) -> dict:
    import klayout.db as db

    pin_layer, text_layer = layout.find_layer(*IND_PIN), layout.find_layer(*IND_TEXT)
    texts = {shape.text_string: shape.text_pos for shape in cell.shapes(text_layer).each()
             if shape.is_text()} if text_layer is not None else {}
    boxes = [shape.bbox() for shape in cell.shapes(pin_layer).each()] if pin_layer is not None else []
    metals = [(metal, layout.find_layer(metal, DRAWING)) for metal in METALS]
    pins = {}
    for name in ("LA", "LB"):
        inside = [box for box in boxes if name in texts and box.contains(texts[name])]
        if len(inside) != 1:
            raise InputError(f"the inductor2 cell '{cell.name}' has no pin {name} on layer 27/2")
        found = [(metal, db.Region(cell.begin_shapes_rec(index)) & db.Region(inside[0]))
                 for metal, index in metals if index is not None]
        found = [(metal, region) for metal, region in found if not region.is_empty()]
        if not found:
            raise InputError(f"the inductor2 pin {name} of '{cell.name}' lies on no metal")
        pins[name] = (inside[0], found)
    return pins


def read_cell(gds: Path, name: str):
    import klayout.db as db

    if not gds.is_file():
        raise InputError(f"layout {gds} is missing; run make tank first")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise InputError(f"layout {gds} does not read: {error}") from None
    if not layout.has_cell(name):
        raise InputError(f"layout {gds} has no cell {name}")
    return layout, layout.cell(name)


def abstract(gds: Path, name: str, flat_gds: Path) -> Abstract:
    """The cell flattened with every inductor2 taken out but for the metal of its two pins, which gets a label of its own."""
    import klayout.db as db

    layout, top = read_cell(gds, name)
    out = db.Layout()
    out.dbu = layout.dbu
    flat = out.create_cell("flat")
    labels, inductors = {}, []

    def keep(metal, datatype):
        return not (metal in METALS and datatype in (PIN, TEXT))

    # wiring of the top cell and of every cell below it but the spirals
    spirals = {index for index in top.called_cells() if layout.cell(index).basic_name().lower().startswith("inductor2")}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if not keep(info.layer, info.datatype):
            continue
        shapes = top.begin_shapes_rec(index)
        shapes.unselect_cells(list(spirals))
        flat.shapes(out.layer(info.layer, info.datatype)).insert(db.Region(shapes))

    # the cell's own port labels
    for metal in METALS:
        index = layout.find_layer(metal, TEXT)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                key = f"label{len(labels)}x"
                labels[key] = shape.text_string
                flat.shapes(out.layer(metal, TEXT)).insert(db.Text(key, db.Trans(shape.text_pos)))

    # inductor2 pins, each as its metal with a label
    for instance in top.each_inst():
        if instance.cell_index not in spirals:
            continue
        cell = instance.cell
        params, pins = inductor_params(cell), inductor_pins(layout, cell)
        for move in instance.cell_inst.each_cplx_trans():
            inductor = Inductor(f"XL{len(inductors)}", params, {})
            for pin, (box, metals) in pins.items():
                key = f"pin{len(inductors)}{pin}x"
                for metal, region in metals:
                    flat.shapes(out.layer(metal, DRAWING)).insert(region.transformed(move))
                spot = move * box.center()
                flat.shapes(out.layer(metals[0][0], TEXT)).insert(db.Text(key, db.Trans(spot.x, spot.y)))
                inductor.ports[pin] = key
            inductors.append(inductor)
    nested = [layout.cell(index).name for index in spirals
              if not any(instance.cell_index == index for instance in top.each_inst())]
    if nested:
        raise InputError(f"the inductor2 cells {', '.join(nested)} are not placed in {name} itself")
    if not inductors:
        raise InputError(f"{name} in {gds} places no inductor2")

    flat_gds.parent.mkdir(parents=True, exist_ok=True)
    out.write(str(flat_gds))
    return Abstract(name, labels, inductors)


SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read {gds}
load flat
select top cell
expand
extract do local
extract do aliases
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o flat.spice
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "SCRIPT FINISHED" }}
quit -noprompt
"""


def run_magic(folder: Path, rcfile: Path, timeout: float = 300) -> tuple[str, str]:
    if not rcfile.is_file():
        raise InputError(f"the kit's Magic start file {rcfile} is missing; is PDK_ROOT set?")
    script = folder / "extract.tcl"
    script.write_text(SCRIPT.format(gds="flat.gds"))
    for stale in ("flat.ext", "flat.spice"):
        (folder / stale).unlink(missing_ok=True)
    log = folder / "extract.log"
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("magic is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"Magic took over {timeout:g} s; see {log}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not re.search(r"^SCRIPT FINISHED$", result.stdout, re.M):
        problem = re.findall(r"^Error: .*$", result.stdout, re.M)
        raise SimulationError(f"Magic failed (exit {result.returncode}){': ' + problem[0] if problem else ''}; see {log}")
    if not (folder / "flat.ext").is_file() or not (folder / "flat.spice").is_file():
        raise SimulationError(f"Magic wrote no extraction; see {log}")
    return (folder / "flat.ext").read_text(errors="replace"), (folder / "flat.spice").read_text(errors="replace")


def aliases(ext: str) -> tuple[dict, str]:
    """Every node name of Magic's .ext with the name that it stands for, and the substrate's name."""
    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for node in re.findall(r'^(?:node|substrate) "([^"]+)"', ext, re.M):
        find(node)
    for first, second in re.findall(r'^equiv "([^"]+)" "([^"]+)"', ext, re.M):
        parent[find(second)] = find(first)
    substrate = re.findall(r'^substrate "([^"]+)"', ext, re.M)
    if len(substrate) != 1:
        raise SimulationError("Magic's .ext names no single substrate node")
    return {node: find(node) for node in list(parent)}, find(substrate[0])


def capacitors(spice: str) -> list[tuple[str, str, float]]:
    found = []
    for line in spice.splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if words[0][0] in "Cc" and len(words) == 4:
            try:
                found.append((words[1], words[2], number(words[3])))
                continue
            except ValueError:
                pass
        raise SimulationError(f"cannot read Magic's line '{line.strip()}'")
    return found


def netlist(found: Abstract, ext: str, spice: str, source: str) -> str:
    same, substrate = aliases(ext)
    ports = PORTS.get(found.cell)
    if ports is None:
        raise InputError(f"no port order is known for {found.cell}; the cells are {', '.join(PORTS)}")

    # a net takes the name of its port label, or of the first inductor pin on it
    names = {}
    for key, text in found.labels.items():
        if key in same and text in ports:
            root = same[key]
            if root not in names or ports.index(text) < ports.index(names[root]):
                names[root] = text
    pins = {}
    for inductor in found.inductors:
        for pin, key in inductor.ports.items():
            if key not in same:
                raise SimulationError(f"Magic lost the label of inductor2 pin {pin}; see its .ext")
            pins.setdefault(same[key], []).append(f"{pin} of {inductor.name}")

    # A pin alone on a net with no port label is open in the layout. The kit's LVS deck can miss
    # this, because it merges TopMetal1 and TopMetal2 inside an inductor2 pin.
    for root, held in pins.items():
        if root not in names and len(held) == 1:
            raise InputError(f"inductor2 pin {held[0]} lands on a net that reaches no port and no other "
                             "inductor2 pin, so the layout leaves it open")
    for inductor in found.inductors:
        for pin, key in inductor.ports.items():
            names.setdefault(same[key], f"{inductor.name}_{pin}")
    if substrate not in names:
        names[substrate] = "VSS" if "VSS" in ports and "VSS" not in names.values() else "substrate"

    unnamed = iter(range(len(same) + 1))

    def net(node):
        root = same.get(node, node)
        if root not in names:
            names[root] = f"n{next(unnamed)}"
        return names[root]

    lines = [f"* {found.cell}, extracted by rosctank.extract from {source}", f".subckt {found.cell} {' '.join(ports)}"]
    taken = set()
    for inductor in found.inductors:
        nets = [net(inductor.ports["LA"]), net(inductor.ports["LB"]), names[substrate]]
        # A spiral on one tank node is named after it, as in the schematic (XLP, XLN).
        ends = [name for name in nets[:2] if name in ports and name not in ("VDD", "VSS")]
        name = f"XL{ends[0]}" if len(ends) == 1 and f"XL{ends[0]}" not in taken else inductor.name
        taken.add(name)
        params = inductor.params
        lines.append(f"{name} {' '.join(nets)} inductor2 w={params['w']:g}u s={params['s']:g}u "
                     f"d={params['d']:g}u nr_r={int(params['nr_r'])}")
    total = {}
    for first, second, farads in capacitors(spice):
        pair = tuple(sorted((net(first), net(second))))
        if pair[0] != pair[1] and farads > 0:
            total[pair] = total.get(pair, 0.0) + farads
    lines += [f"C{index} {a} {b} {farads * 1e15:.6g}f" for index, ((a, b), farads) in enumerate(sorted(total.items()))]
    lines += [f".ends {found.cell}", ""]
    return "\n".join(lines)


def extract(cell: str, gds: Path, out: Path, work: Path | None = None, rcfile: Path | None = None) -> Path:
    work = work or out.parent / cell
    work.mkdir(parents=True, exist_ok=True)
    found = abstract(gds, cell, work / "flat.gds")
    ext, spice = run_magic(work, rcfile or magicrc())
    text = netlist(found, ext, spice, str(gds))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def main(argv=None) -> None:
    parser = argparse.ArgumentParser(prog="python3 -m rosctank.extract")
    parser.add_argument("cell", choices=sorted(PORTS))
    parser.add_argument("--gds", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", help="folder for Magic's files (default: beside --out, named after the cell)")
    args = parser.parse_args(argv)
    try:
        path = extract(args.cell, Path(args.gds), Path(args.out), Path(args.work) if args.work else None)
    except (InputError, SimulationError) as error:
        parser.exit(1, f"rosctank.extract: {error}\n")
    print(path)


if __name__ == "__main__":
    main()
