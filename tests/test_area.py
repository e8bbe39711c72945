import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from area import (OWN, AreaError, Block, block_areas, cell_area, commit, core_area, main, read_netlists,  # noqa: E402
                  table)

CASES = ROOT / "tests" / "cases"


def test_small_netlist_known_area():
    blocks = block_areas(read_netlists([CASES / "area_small.sp"]))
    # xone: 3 x 2.16 + 5.48 + 14.16; xtwo: 2 x (2 x 2.16 + 5.48 + 14.16)
    assert blocks["area_cell"].instances == 3
    assert blocks["area_cell"].devices == pytest.approx(26.12 + 47.92, abs=1e-9)
    assert blocks["area_cell"].mim == 0
    # diode 12.5, MIM 50, met1 16; the wire load adds nothing
    assert blocks[OWN].devices == pytest.approx(78.5, abs=1e-9)
    assert blocks[OWN].mim == pytest.approx(50, abs=1e-9)
    assert blocks[OWN].instances == 3


def test_unknown_device_fails():
    with pytest.raises(AreaError, match="pnp_05v5.* not known"):
        block_areas(read_netlists([CASES / "area_unknown.sp"]))


def test_ideal_resistor_fails():
    with pytest.raises(AreaError, match="neither a kit device nor a subcircuit"):
        block_areas(read_netlists([CASES / "area_ideal.sp"]))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(AreaError, match="missing"):
        read_netlists([tmp_path / "absent.sp"])
    assert main([str(tmp_path / "absent.sp"), "--gds", str(tmp_path / "absent.gds")]) == 1


def test_missing_junction_area_fails(tmp_path):
    deck = tmp_path / "bare.sp"
    deck.write_text(".subckt rx_slice a b\nxn a b b b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n")
    with pytest.raises(AreaError, match="without ad, as"):
        block_areas(read_netlists([deck]))


def test_undeclared_parameter_fails(tmp_path):
    deck = tmp_path / "typo.sp"
    deck.write_text(".subckt inner a b size=1\nxr a b b sky130_fd_pr__res_high_po w=1 l={size}\n.ends\n"
                    ".subckt rx_slice a b\nxi a b inner sise=2\n.ends\n")
    with pytest.raises(AreaError, match="no parameter sise"):
        block_areas(read_netlists([deck]))


def test_factor_from_the_tia():
    blocks = {"tia": Block(1, 300, 100), "la": Block(1, 50, 0), "offset_loop": Block(1, 150, 100),
              "decap": Block(2, 1000, 0)}
    rows, factor = table(blocks, 900, logic_core=5000)
    assert factor == pytest.approx(4.0)
    areas = {name: (area, basis) for name, _, _, area, basis in rows}
    assert areas["tia"] == (900, "layout")
    assert areas["la"] == (pytest.approx(200), "estimate")
    assert areas["offset_loop"] == (pytest.approx(300), "estimate")
    assert areas["decap"] == (1000, "devices")
    assert areas["rx_logic"] == (5000, "flow core")


def test_block_without_rule_fails():
    with pytest.raises(AreaError, match="no rule"):
        table({"tia": Block(1, 300, 100), "mystery": Block(1, 10, 0)}, 900)


def test_gds_bounding_box(tmp_path):
    db = pytest.importorskip("klayout.db")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("tia")
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(-5, 0, 15, 40))
    cell.shapes(layout.layer(66, 20)).insert(db.DBox(0, -2, 1, 1))
    gds = tmp_path / "tia.gds"
    layout.write(str(gds))
    assert cell_area(gds, "tia") == pytest.approx(20 * 42)
    with pytest.raises(AreaError, match="no cell"):
        cell_area(gds, "la")
    with pytest.raises(AreaError, match="missing"):
        cell_area(tmp_path / "absent.gds", "tia")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(gds.read_bytes()[:100])
    with pytest.raises(AreaError):
        cell_area(garbled, "tia")


def flow_report(folder, text):
    path = folder / "orfs/logs/sky130hd/klarit/base/6_report.json"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_core_area(tmp_path):
    flow_report(tmp_path, json.dumps({"finish__design__core__area": 149953.8, "finish__design__die__area": 152709}))
    assert core_area(tmp_path) == pytest.approx(149953.8)


def test_core_area_missing_or_garbled(tmp_path):
    with pytest.raises(AreaError, match="missing"):
        core_area(tmp_path)
    flow_report(tmp_path, '{"finish__design__core__area": ')
    with pytest.raises(AreaError):
        core_area(tmp_path)
    (tmp_path / "orfs/logs/sky130hd/klarit/base/6_report.json").write_text('{"finish__design__die__area": 5}')
    with pytest.raises(AreaError, match="no core area"):
        core_area(tmp_path)


def test_netlists_outside_git_fail(tmp_path):
    deck = tmp_path / "loose.sp"
    deck.write_text(".subckt rx_slice a b\n.ends\n")
    with pytest.raises(AreaError, match="no git commit"):
        commit([deck])


def test_every_block_of_the_slice_has_a_rule():
    blocks = block_areas(read_netlists(sorted((ROOT / "spice").glob("*.sp"))))
    rows, factor = table(blocks, 3795.0)
    assert factor > 1
    assert {name for name, *_ in rows} >= {"tia", "la", "sampler", "decap"}
