#!/usr/bin/env python3
import argparse
import ast
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = "sky130_fd_pr__"

# KIT DEVICES
# Lengths are in um, as the kit's models read them under its scale of 1e-6. A res_high_po head is the 2.08 um
# drawn in the TIA's layout, and a res_generic_po head one licon with its poly enclosure.
MOS = {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "nfet_01v8_esd"}
MIM = {"cap_mim_m3_1"}
POLY_HEAD = {"res_high_po": 2.08, "res_xhigh_po": 2.08, "res_generic_po": 0.33}  # um of poly at each end
# A metal resistor is counted at its own area, although it may run over devices.
METAL = {"res_generic_m1", "res_generic_m2", "res_generic_m3", "res_generic_m4", "res_generic_m5"}
DIODES = {"diode_pw2nd_05v5", "diode_pd2nw_05v5"}

# BLOCKS OF THE SLICE
TOP = "rx_slice"
OWN = "rx_slice's own"
FROM_DEVICES = {"pad_esd", "pin_esd", "pd_match", "pd_filter", "supply_filter", "decap", "rail_clamp",
                "ground_tie"}
DRAWN = {"tia"}
ESTIMATED = {"la", "offset_loop", "bias", "pi", "clkbuf", "sampler", "deser", "word_buffer"}
ORDER = ["pad_esd", "pin_esd", "pd_match", "pd_filter", "supply_filter", "tia", "la", "offset_loop", "bias",
         "pi", "clkbuf", "sampler", "deser", "word_buffer", "decap", "rail_clamp", "ground_tie", OWN]

FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


class AreaError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str  # subckt or kit device, or a plain value
    params: dict
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    defaults: dict
    elements: list = field(default_factory=list)


@dataclass
class Block:
    instances: float = 0
    devices: float = 0  # um2, every kit device
    mim: float = 0  # um2, the part of devices in MIM plates


# NETLIST
def logical_lines(text, source):
    """Lines with continuations joined and comments removed, each with its place for messages."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise AreaError(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0] + " " + stripped[1:], lines[-1][1])
            continue
        lines.append((stripped, f"{source}:{number}"))
    return lines


def tokens(line):
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"\S+?=\{[^}]*\}|\S+", line)


def split_params(words, where):
    positional, params = [], {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        elif params:
            raise AreaError(f"{where}: {word!r} follows the parameters")
        else:
            positional.append(word)
    return positional, params


def read_netlists(paths):
    """Every subcircuit in the files, by lower-case name."""
    library = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise AreaError(f"{path}: missing")
        current = None
        for line, where in logical_lines(path.read_text(), path.name):
            words = tokens(line)
            card = words[0].lower()
            if card == ".subckt":
                if current is not None:
                    raise AreaError(f"{where}: .subckt inside {current.name}")
                positional, params = split_params([word for word in words[1:] if word.lower() != "params:"], where)
                if not positional:
                    raise AreaError(f"{where}: .subckt without a name")
                current = Subckt(positional[0].lower(), positional[1:], params)
                if current.name in library:
                    raise AreaError(f"{where}: {current.name} is defined twice")
                library[current.name] = current
            elif card == ".ends":
                if current is None:
                    raise AreaError(f"{where}: .ends outside a subcircuit")
                current = None
            elif card == ".param" and current is not None:
                _, params = split_params(words[1:], where)
                current.defaults.update(params)
            elif card.startswith("."):
                raise AreaError(f"{where}: {words[0]} is not read here")
            elif current is None:
                raise AreaError(f"{where}: element {words[0]} outside a subcircuit")
            else:
                positional, params = split_params(words, where)
                if len(positional) < 3:
                    raise AreaError(f"{where}: {words[0]} has too few fields")
                current.elements.append(Element(positional[0].lower(), positional[1:-1], positional[-1].lower(),
                                                params, where))
        if current is not None:
            raise AreaError(f"{path.name}: {current.name} has no .ends")
    return library


# PARAMETERS
def evaluate(text, scope, where):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    match = NUMBER.fullmatch(text)
    if match:
        return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    try:
        tree = ast.parse(text.replace("^", "**"), mode="eval")
    except SyntaxError:
        raise AreaError(f"{where}: cannot read {text!r}") from None

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise AreaError(f"{where}: parameter {node.id} is not defined")
            return scope[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                return operations[type(node.op)]()
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in FUNCTIONS:
            return float(FUNCTIONS[node.func.id.lower()](*[value(argument) for argument in node.args]))
        raise AreaError(f"{where}: {text!r} is not an expression read here")

    return value(tree)


def instance_scope(subckt, params, parent, where):
    """Parameters inside one instance: its own values, evaluated outside, over the subcircuit's defaults."""
    unknown = set(params) - set(subckt.defaults) - {"m"}
    if unknown:
        raise AreaError(f"{where}: {subckt.name} has no parameter {', '.join(sorted(unknown))}")
    scope = {}
    for key, default in subckt.defaults.items():
        scope[key] = evaluate(params[key], parent, where) if key in params else evaluate(default, scope, where)
    return scope


# DEVICE AREA
def device_area(model, params, where):
    """Drawn area in um2 of one kit device, before its multiplier, and whether it is a MIM plate."""
    kind = model[len(KIT):] if model.startswith(KIT) else None

    def need(*names):
        missing = [name for name in names if name not in params]
        if missing:
            raise AreaError(f"{where}: {model} without {', '.join(missing)}")
        return [params[name] for name in names]

    # The kit's w is the width over every finger, so nf adds no gate area. Each finger's share of the
    # diffusion is already in ad and as.
    if kind in MOS:
        w, length, drain, source = need("w", "l", "ad", "as")
        return w * length + drain + source, False
    if kind in MIM:
        w, length = need("w", "l")
        return w * length, True
    if kind in POLY_HEAD:
        w, length = need("w", "l")
        return w * (length + 2 * POLY_HEAD[kind]), False
    if kind in METAL:
        w, length = need("w", "l")
        return w * length, False
    # pad_esd and its kin carry a pw2nd diode's sidewall as area, which reads about 14 % above its drawing.
    if kind in DIODES:
        (area,) = need("area")
        return area, False
    raise AreaError(f"{where}: device {model} is not known here")


def add_element(library, element, scope, count, block):
    """Adds the kit devices of one element, and of everything below it, to its block."""
    place = f"{element.where} ({element.name})"
    letter = element.name[0]
    if letter == "c" and not element.model.startswith(KIT) and not element.params:
        evaluate(element.model, scope, place)
        return False  # an estimated wire load, which takes no area of its own
    if letter not in "xr":
        raise AreaError(f"{place}: element {element.name} is not a kit device or a subcircuit")
    # m counts devices. The kit's mult only scales its mismatch, so it adds no area.
    multiplier = evaluate(element.params["m"], scope, place) if "m" in element.params else 1.0
    if multiplier <= 0 or multiplier != round(multiplier):
        raise AreaError(f"{place}: multiplier {multiplier:g} is not a whole count")

    if element.model.startswith(KIT):
        params = {key: evaluate(value, scope, place) for key, value in element.params.items()}
        area, plate = device_area(element.model, params, place)
        block.devices += area * multiplier * count
        block.mim += area * multiplier * count if plate else 0.0
    elif letter == "x" and element.model in library:
        subckt = library[element.model]
        inner = instance_scope(subckt, element.params, scope, place)
        for below in subckt.elements:
            add_element(library, below, inner, count * multiplier, block)
    else:
        raise AreaError(f"{place}: {element.model} is neither a kit device nor a subcircuit")
    return True


def block_areas(library, top=TOP):
    """Device area of each block that the top level instantiates, by subcircuit name. The top level's own
    devices form one block."""
    if top not in library:
        raise AreaError(f"no subcircuit {top}")
    blocks = {}
    for element in library[top].elements:
        name = element.model if element.name[0] == "x" and element.model in library else OWN
        block = blocks.setdefault(name, Block())
        if add_element(library, element, {}, 1.0, block):
            block.instances += evaluate(element.params.get("m", "1"), {}, element.where)
    if OWN in blocks and blocks[OWN].instances == 0:
        del blocks[OWN]
    return blocks


# LAYOUT AND FLOW
def cell_area(gds, cell):
    """Bounding box area in um2 of a cell of a GDS."""
    gds = Path(gds)
    if not gds.is_file():
        raise AreaError(f"{gds}: missing, run make layout first")
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AreaError(f"{gds}: {error}") from None
    found = layout.cell(cell)
    if found is None:
        raise AreaError(f"{gds}: no cell {cell}")
    box = found.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise AreaError(f"{gds}: cell {cell} is empty")
    return box.width() * box.height()


def core_area(run):
    """The routed logic's core area in um2 from the flow's final report."""
    path = Path(run) / "orfs/logs/sky130hd/klarit/base/6_report.json"
    if not path.is_file():
        raise AreaError(f"{path}: missing, so no flow has finished in that run folder")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise AreaError(f"{path}: {error}") from None
    area = metrics.get("finish__design__core__area")
    if not isinstance(area, (int, float)) or area <= 0:
        raise AreaError(f"{path}: no core area")
    return float(area)


def commit(paths):
    """Short commit that last changed the netlists, marked when the files differ from it."""
    folder = Path(paths[0]).resolve().parent
    files = [str(Path(path).resolve()) for path in paths]
    last = subprocess.run(["git", "log", "-1", "--format=%h", "--", *files], cwd=folder, capture_output=True,
                          text=True)
    if last.returncode != 0 or not last.stdout.strip():
        raise AreaError(f"{folder}: the netlists are in no git commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--", *files], cwd=folder, capture_output=True,
                             text=True)
    return last.stdout.strip() + (" with uncommitted changes" if changed.stdout.strip() else "")


# TABLE
def table(blocks, tia_cell, logic_core=None):
    """Rows of block, instances, device area, area and its basis, and the layout factor."""
    for name in blocks:
        if name not in FROM_DEVICES | DRAWN | ESTIMATED | {OWN}:
            raise AreaError(f"block {name} has no rule for its area")
    if "tia" not in blocks:
        raise AreaError("the slice holds no tia")
    tia = blocks["tia"]
    if tia_cell <= tia.mim or tia.devices <= tia.mim:
        raise AreaError("the TIA's cell is smaller than its MIM plate")
    factor = (tia_cell - tia.mim) / (tia.devices - tia.mim)

    rows = []
    for name in sorted(blocks, key=lambda block: ORDER.index(block) if block in ORDER else len(ORDER)):
        block = blocks[name]
        if name in DRAWN:
            area, basis = tia_cell, "layout"
        elif name in ESTIMATED:
            area, basis = factor * (block.devices - block.mim) + block.mim, "estimate"
        else:
            area, basis = block.devices, "devices"
        rows.append((name, block.instances, block.devices, area, basis))
    if logic_core is not None:
        rows.append(("rx_logic", 1, None, logic_core, "flow core"))
    return rows, factor


def main(argv=None):
    parser = argparse.ArgumentParser(description="area of the slice by block, from its netlists, layout and flow")
    parser.add_argument("netlists", nargs="*", help="SPICE files of the slice (default: spice/*.sp)")
    parser.add_argument("--gds", default=str(ROOT / "build/layout/tia.gds"))
    parser.add_argument("--flow", help="run folder of the flow bench, for the logic's core area")
    args = parser.parse_args(argv)
    paths = args.netlists or sorted(str(path) for path in (ROOT / "spice").glob("*.sp"))

    try:
        blocks = block_areas(read_netlists(paths))
        tia_cell = cell_area(args.gds, "tia")
        logic = core_area(args.flow) if args.flow else None
        rows, factor = table(blocks, tia_cell, logic)
        source = commit(paths)
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1

    print(f"netlists of {source}")
    print(f"layout factor {factor:.2f}: the TIA's cell less its MIM over its devices less its MIM")
    print(f"{'block':<18} {'count':>6} {'devices um2':>12} {'area um2':>10}  basis")
    for name, count, devices, area, basis in rows:
        shown = f"{devices:12.0f}" if devices is not None else f"{'':12}"
        print(f"{name:<18} {count:6.0f} {shown} {area:10.0f}  {basis}")
    analog = sum(area for name, _, _, area, _ in rows if name != "rx_logic")
    print(f"analog_devices_um2 = {sum(block.devices for block in blocks.values()):.0f}")
    print(f"analog_area_um2 = {analog:.0f}")
    if logic is not None:
        print(f"logic_core_um2 = {logic:.0f}")
        print(f"total_area_um2 = {analog + logic:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
