import importlib.util

import klayout.db as db
import pytest

from conftest import ROOT

PORTS = {"in", "outp", "outn", "ctlp", "ctln", "vbn", "vdd", "vss"}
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
    # The shared reference devices stand on the axis, and the dummy MIM is beyond the core.
    drawn, script = layout
    shapes = region(drawn, name, script)
    core = db.Region(db.DBox(-script.EDGE, 0, script.EDGE, 200).to_itype(drawn.dbu))
    axis = db.Region(db.DBox(-1.6, 0, 1.6, 200).to_itype(drawn.dbu))
    side_parts = (shapes & core) - axis
    mirrored = side_parts.transformed(db.Trans(db.Trans.M90))
    assert (side_parts ^ mirrored).is_empty()
