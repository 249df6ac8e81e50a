# ------------------------------------------------------------------------------
# test_wire_resistance.py  ·  wiring resistance check on known shapes
# ------------------------------------------------------------------------------

import json

import klayout.db as db
import pytest

import wire_resistance

METAL2 = (10, 0)
METAL3 = (30, 0)
VIA2   = (29, 0)
SHEET  = 0.088


def write_block(folder, shapes, nets, cell="strip"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for spec, box in shapes:
        top.shapes(layout.layer(*spec)).insert(db.DBox(*box))
    layout.write(str(folder / f"{cell}.gds"))
    (folder / f"{cell}.wires.json").write_text(json.dumps({"cell": cell, "nets": nets}))


def strip_net(sources, ends, budget=10.0):
    port = ["Metal2"] + [[x, 0.0, x + 0.01, 1.0] for x in ends]
    return {"name": "strip", "probe": ["Metal2", 10.0, 0.5], "sources": sources, "port": port,
            "budget_ohm": budget, "carried_f": 1e-12}


def resistance(folder, cell="strip"):
    rows = wire_resistance.check_block(folder, cell)
    return rows[0][2]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_strip_counts_its_squares(tmp_path):
    write_block(tmp_path, [(METAL2, (0, 0, 20, 1))], [strip_net([["Metal2", 20.0, 0.5]], [0.0])])
    assert resistance(tmp_path) == pytest.approx(20 * SHEET, rel=0.02)


def test_distributed_load_from_one_and_both_ends(tmp_path):
    sources = [["Metal2", 0.1 + 0.2 * i, 0.5] for i in range(100)]
    write_block(tmp_path, [(METAL2, (0, 0, 20, 1))], [strip_net(sources, [0.0])])
    one_end = resistance(tmp_path)
    assert one_end == pytest.approx(20 * SHEET / 3, rel=0.02)

    write_block(tmp_path, [(METAL2, (0, 0, 20, 1))], [strip_net(sources, [0.0, 19.99])])
    assert resistance(tmp_path) == pytest.approx(one_end / 4, rel=0.02)


def test_weights_split_the_current(tmp_path):
    # 3/4 of the current at the far end and 1/4 at the middle: the middle sits at
    # 10 squares and the end 7.5 squares above it, so the sum of I*V is 15.625 squares
    sources = [["Metal2", 20.0, 0.5, 3.0], ["Metal2", 10.0, 0.5]]
    write_block(tmp_path, [(METAL2, (0, 0, 20, 1))], [strip_net(sources, [0.0])])
    assert resistance(tmp_path) == pytest.approx(15.625 * SHEET, rel=0.02)


def test_via_cuts_in_parallel(tmp_path):
    cuts = [(VIA2, (9.6 + 0.4 * i, 0.405, 9.79 + 0.4 * i, 0.595)) for i in range(4)]
    shapes = [(METAL2, (0, 0, 11.5, 1)), (METAL3, (9.5, 0, 20, 1))] + cuts
    net = strip_net([["Metal3", 20.0, 0.5]], [0.0])
    write_block(tmp_path, shapes, [net])
    assert resistance(tmp_path) == pytest.approx(9.0 / 4 + 20 * SHEET, rel=0.05)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_over_budget_fails(tmp_path, capsys):
    write_block(tmp_path, [(METAL2, (0, 0, 20, 1))], [strip_net([["Metal2", 20.0, 0.5]], [0.0], budget=1.0)])
    assert wire_resistance.main([str(tmp_path), "--cells", "strip"]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_within_budget_passes(tmp_path):
    write_block(tmp_path, [(METAL2, (0, 0, 20, 1))], [strip_net([["Metal2", 20.0, 0.5]], [0.0], budget=2.0)])
    assert wire_resistance.main([str(tmp_path), "--cells", "strip"]) == 0


def test_missing_sidecar_fails(tmp_path):
    write_block(tmp_path, [(METAL2, (0, 0, 20, 1))], [strip_net([["Metal2", 20.0, 0.5]], [0.0])])
    (tmp_path / "strip.wires.json").unlink()
    with pytest.raises(wire_resistance.WireError, match="missing"):
        wire_resistance.check_block(tmp_path, "strip")
    assert wire_resistance.main([str(tmp_path), "--cells", "strip"]) == 1


def test_named_block_without_files_fails(tmp_path):
    write_block(tmp_path, [(METAL2, (0, 0, 20, 1))], [strip_net([["Metal2", 20.0, 0.5]], [0.0])])
    assert wire_resistance.main([str(tmp_path), "--cells", "strip", "other"]) == 1


def test_probe_off_the_net_fails(tmp_path):
    net = strip_net([["Metal2", 20.0, 0.5]], [0.0])
    net["probe"] = ["Metal2", 10.0, 5.0]
    write_block(tmp_path, [(METAL2, (0, 0, 20, 1))], [net])
    with pytest.raises(wire_resistance.WireError, match="hits no shape"):
        wire_resistance.check_block(tmp_path, "strip")


def test_source_off_the_net_fails(tmp_path):
    shapes = [(METAL2, (0, 0, 20, 1)), (METAL2, (0, 3, 20, 4))]
    write_block(tmp_path, shapes, [strip_net([["Metal2", 20.0, 3.5]], [0.0])])
    with pytest.raises(wire_resistance.WireError, match="source at .* is not on the net"):
        wire_resistance.check_block(tmp_path, "strip")


def test_port_off_the_net_fails(tmp_path):
    shapes = [(METAL2, (0, 0, 20, 1)), (METAL2, (0, 3, 20, 4))]
    net = strip_net([["Metal2", 20.0, 0.5]], [0.0])
    net["port"] = ["Metal2", [0.0, 3.0, 0.01, 4.0]]
    write_block(tmp_path, shapes, [net])
    with pytest.raises(wire_resistance.WireError, match="port box .* is not on the net"):
        wire_resistance.check_block(tmp_path, "strip")


def test_shapes_joined_at_a_corner_are_disconnected(tmp_path):
    # the netlist joins shapes that touch at a corner, but no current can pass there
    shapes = [(METAL2, (0, 0, 10, 1)), (METAL2, (10, 1, 20, 2))]
    net = strip_net([["Metal2", 19.9, 1.5]], [0.0])
    net["probe"] = ["Metal2", 5.0, 0.5]
    write_block(tmp_path, shapes, [net])
    with pytest.raises(wire_resistance.WireError, match="disconnected"):
        wire_resistance.check_block(tmp_path, "strip")
