import importlib.util

import klayout.db as db
import pytest

from conftest import ROOT

PORTS = {"in", "dummy", "outp", "outn", "ctlp", "ctln", "vbn", "vdd", "vss"}
LABEL_DATATYPE = 5


def load_script():
    spec = importlib.util.spec_from_file_location("tia_layout", ROOT / "layout/tia.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def layout():
    script = load_script()
    drawn = db.Layout()
    drawn.dbu = 0.001
    script.build(drawn)
    return drawn, script


def region(drawn, name, script):
    return db.Region(drawn.top_cell().begin_shapes_rec(drawn.layer(*script.LAYERS[name])))


def test_every_port_is_labelled_on_metal(layout):
    drawn, _ = layout
    found = set()
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        if 68 <= info.layer <= 71 and info.datatype == LABEL_DATATYPE:
            for shape in drawn.top_cell().shapes(index).each():
                if shape.is_text():
                    found.add(shape.text_string)
    assert found == PORTS


@pytest.mark.parametrize("name", ["diff", "poly", "lvtn", "rpm", "licon"])
def test_sides_are_mirror_images(layout, name):
    # The shared reference devices stand on the axis.
    drawn, script = layout
    shapes = region(drawn, name, script)
    core = db.Region(db.DBox(-script.EDGE, 0, script.EDGE, 200).to_itype(drawn.dbu))
    axis = db.Region(db.DBox(-1.6, 0, 1.6, 200).to_itype(drawn.dbu))
    side_parts = (shapes & core) - axis
    mirrored = side_parts.transformed(db.Trans(db.Trans.M90))
    assert (side_parts ^ mirrored).is_empty()


def test_hold_capacitor_is_the_only_mim(layout):
    # The dummy input's matching capacitance lives outside the TIA, so nothing but CR may load it.
    drawn, script = layout
    plates = list(region(drawn, "capm", script).merged().each())
    assert len(plates) == 1
    box = plates[0].bbox()
    assert box.left == -box.right


# GUARD RINGS

def rings(drawn, script):
    """The tap loops, innermost first, each as its own polygon and the region inside its hole."""
    loops = [polygon for polygon in region(drawn, "tap", script).merged().each() if polygon.holes() == 1]
    loops.sort(key=lambda polygon: polygon.bbox().area())
    assert len(loops) == 2
    return [(db.Region(polygon), db.Region(db.Polygon(list(polygon.each_point_hole(0))))) for polygon in loops]


def is_loop(shapes):
    return any(polygon.holes() >= 1 for polygon in shapes.merged().each())


def test_two_closed_rings(layout):
    drawn, script = layout
    for loop, _ in rings(drawn, script):
        for name in ("li", "met1"):
            assert is_loop(region(drawn, name, script) & loop), name
        # Cuts no more than 0.8 um apart join into one loop when each grows by 0.4 um.
        for name in ("licon", "mcon"):
            cuts = region(drawn, name, script) & loop
            assert is_loop(cuts.sized(int(0.4 / drawn.dbu))), name


def gates(drawn, script):
    return (region(drawn, "poly", script) & region(drawn, "diff", script)).merged()


def test_inner_ring_encloses_input_devices(layout):
    drawn, script = layout
    _, inside = rings(drawn, script)[0]
    lvt = gates(drawn, script) & region(drawn, "lvtn", script)
    sinks = [polygon for polygon in gates(drawn, script).each()
             if polygon.bbox().width() == 300 and polygon.bbox().height() == 4000]
    # M1 and MB with their end dummies, and the sink transistors, MR4 and the sink end dummies
    assert lvt.count() == 12 + 4 + 28 + 2
    assert len(sinks) == 15 + 15 + 1 + 2
    assert (lvt - inside).is_empty()
    assert (db.Region(sinks) - inside).is_empty()


def test_cell_ring_encloses_everything(layout):
    drawn, script = layout
    outer_loop, inside = rings(drawn, script)[1]
    for name in ("diff", "tap", "poly", "li", "met1", "met2", "met3", "met4", "capm"):
        outside = region(drawn, name, script) - inside - outer_loop
        assert outside.is_empty(), name


def test_nitride_cut_encloses_poly_contacts(layout):
    # licon.15 of the kit's rules: 0.1 um of npc round every poly contact. signoff's DRC deck leaves it out.
    drawn, script = layout
    contacts = region(drawn, "licon", script) & region(drawn, "poly", script)
    npc = region(drawn, "npc", script)
    assert contacts.count() > 0
    assert (contacts - npc).is_empty()
    assert npc.enclosing_check(contacts, int(round(0.1 / drawn.dbu))).is_empty()
