import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["pad_esd", "tia", "offset_loop", "la_stage", "sampler", "pi", "clkbuf", "dff", "dff_sync", "div2", "bias", "decap", "supply_filter", "rail_clamp", "pd_match", "pd_filter", "ground_tie", "pin_esd", "word_buffer", "tx_bias", "tx_dac"]
PARENTS = ["spice/la.sp", "spice/deser.sp", "spice/rx_slice.sp"]
BENCH_MODELS = ["spice/channel.sp", "benches/lib/quad_clock.sp", "benches/lib/logic_load.sp", "benches/lib/vcsel.sp"]
STANDIN = ROOT / "benches/standin/blocks.sp"
DRAWN = {"tia": "build/extracted/tia.spice"}
START_UP = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"


# SETUP
def corner_setup(standin):
    """Folder, header, netlist text, supply and photocurrent at the signoff corner, or at tt outside signoff."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/lane")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", 1.8))
    ipp = float(os.environ.get("SIGNOFF_IPP", 20e-6))
    if not header:
        corner = os.environ.get("LANE_PROCESS", "tt")
        header_file = folder / "header.spice"
        header_file.write_text(
            f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}\n"
            f".temp {os.environ.get('SIGNOFF_TEMP', 27)}\n.param vdd={vdd}\n")
        header = str(header_file)
        write_start_up(folder)
    blocks = subcircuits(STANDIN.read_text()) if standin else {}
    chosen = set(blocks) if standin == ["all"] else set(standin)
    if unknown := chosen - set(blocks):
        raise SystemExit(f"corner: no stand-in for {sorted(unknown)}")
    if netlist:
        cells = Path(netlist).read_text()
    else:
        cells = "\n".join(leaf_netlist(cell) for cell in LEAVES if cell not in chosen)
    parents = [(ROOT / path).read_text() for path in PARENTS if Path(path).stem not in chosen]
    cells = drop_subcircuits(cells, chosen) + "\n" + "\n".join(blocks[name] for name in sorted(chosen))
    parents = [drop_subcircuits(text, chosen) for text in parents]
    models = "\n".join((ROOT / path).read_text() for path in BENCH_MODELS)
    return folder, header, cells + "\n" + "\n".join(parents) + "\n" + models, vdd, ipp


def write_start_up(folder):
    """ngspice's start-up file in a folder outside signoff, which writes its own for its runs."""
    if "SIGNOFF_HEADER" not in os.environ:
        (Path(folder) / ".spiceinit").write_text(START_UP)


def leaf_netlist(cell):
    """A leaf's netlist outside signoff: the extracted layout where the block is drawn."""
    if cell in DRAWN:
        path = ROOT / DRAWN[cell]
        if not path.is_file():
            raise SystemExit(f"corner: {path} is missing; make extract writes it from the layout")
        return path.read_text()
    return (ROOT / f"spice/{cell}.sp").read_text()


# SUBCIRCUITS
def subcircuits(text):
    """Each subcircuit's text by its lower-case name, from .subckt to the end of its .ends line."""
    return {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?", text)}


def drop_subcircuits(text, names):
    for name, body in subcircuits(text).items():
        if name in names:
            text = text.replace(body, "")
    return text
