from pathlib import Path

from .errors import InputError

LEAF_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "inductor2")
TWO_TERMINAL = ("r", "c", "l")
GROUND = "0"


def logical_lines(path: Path) -> list:
    path = Path(path)
    if not path.is_file():
        raise InputError(f"netlist {path} is missing")
    lines = []
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not lines:
                raise InputError(f"{path}:{number} continues a line that does not exist")
            lines[-1][1].extend(stripped[1:].split())
        elif stripped and not stripped.startswith("*"):
            lines.append((number, stripped.split()))
    return lines


def read_subcircuits(paths: list) -> dict:
    found = {}
    for path in paths:
        current = None
        for number, tokens in logical_lines(path):
            head = tokens[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise InputError(f"{path}:{number} opens a subcircuit inside {current['name']}")
                if len(tokens) < 2:
                    raise InputError(f"{path}:{number} is a .subckt line without a name")
                name = tokens[1].lower()
                if name in found:
                    raise InputError(f"{path}:{number} defines subcircuit {name} a second time")
                current = {"name": name, "ports": [token.lower() for token in tokens[2:] if "=" not in token],
                           "elements": [], "where": f"{path}:{number}"}
            elif head == ".ends":
                if current is None:
                    raise InputError(f"{path}:{number} closes a subcircuit that was not opened")
                found[current["name"]] = current
                current = None
            elif current is not None and not head.startswith("."):
                current["elements"].append((f"{path}:{number}", tokens))
        if current is not None:
            raise InputError(f"{path} ends inside subcircuit {current['name']}")
    return found


def nodes_and_model(tokens: list, where: str) -> tuple:
    name = tokens[0].lower()
    kind = name[0]
    if kind == "x":
        words = [token.lower() for token in tokens[1:] if "=" not in token]
        if len(words) < 2:
            raise InputError(f"{where}: instance {tokens[0]} has no nodes or no subcircuit name")
        return words[:-1], words[-1]
    if kind in TWO_TERMINAL:
        if len(tokens) < 3:
            raise InputError(f"{where}: element {tokens[0]} has fewer than two nodes")
        return [token.lower() for token in tokens[1:3]], kind
    raise InputError(f"{where}: element {tokens[0]} is of a kind that the flattener does not read")


def flatten(subcircuits: dict, top: str, connections: list, instance: str = "xdut",
            leaves: tuple = LEAF_MODELS) -> list:
    """Every leaf device under one instance of TOP, with its terminals as ngspice names them:
    a node inside the hierarchy as xdut.xcell.node, a port of TOP as the bench's node."""
    top = top.lower()
    if top not in subcircuits:
        raise InputError(f"no subcircuit {top} in the netlists")
    devices = []

    def walk(cell: str, path: str, actual: list, trail: tuple) -> None:
        definition = subcircuits[cell]
        if len(actual) != len(definition["ports"]):
            raise InputError(f"{path} connects {len(actual)} nodes to {cell}, which has "
                             f"{len(definition['ports'])} ports")
        mapping = dict(zip(definition["ports"], actual))

        def node_name(node: str) -> str:
            if node == GROUND:
                return GROUND
            return mapping.get(node, f"{path}.{node}")

        for where, tokens in definition["elements"]:
            nodes, model = nodes_and_model(tokens, where)
            name = f"{path}.{tokens[0].lower()}"
            terminals = [node_name(node) for node in nodes]
            if model in leaves or model in TWO_TERMINAL:
                devices.append({"name": name, "model": model, "terminals": terminals})
            elif model in subcircuits:
                if model in trail:
                    raise InputError(f"{where}: subcircuit {model} instantiates itself")
                walk(model, name, terminals, trail + (model,))
            else:
                raise InputError(f"{where}: {tokens[0]} instantiates {model}, which is neither a "
                                 f"subcircuit of the netlists nor a kit device")

    walk(top, instance.lower(), [node.lower() for node in connections], (top,))
    return devices


def vector_names(devices: list, models: tuple) -> dict:
    """The v() vector of every node that a device of MODELS touches, ground left out."""
    vectors = {}
    for device in devices:
        if device["model"] not in models:
            continue
        for node in device["terminals"]:
            if node != GROUND and node not in vectors:
                vectors[node] = f"v({node})"
    if not vectors:
        raise InputError(f"no device of {' or '.join(models)} touches a node other than ground")
    return vectors
