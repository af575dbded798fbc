# ----------------------------------------------------------------------------
# test_layout.py   Layout planner and device geometry read-back
# ----------------------------------------------------------------------------

import pytest

from daeslope import layout, magic

klayout = pytest.importorskip("klayout.db")


def write_cell(path, name, boxes):
    lay = klayout.Layout()
    lay.dbu = 0.001
    cell = lay.create_cell(name)
    metal = lay.layer(68, 20)
    for x0, y0, x1, y1 in boxes:
        cell.shapes(metal).insert(klayout.DBox(x0, y0, x1, y1))
    lay.write(str(path))
    return path


# ---- Geometry --------------------------------------------------------------

def test_transistor_strips_pads_and_ring(tmp_path):
    boxes = [(-1.87, -1.6, -1.64, 1.6),                          # ring
             (0.28, -1.0, 0.51, 1.0), (-0.51, -1.0, -0.28, 1.0),  # strips, out of order
             (-0.23, 1.16, 0.23, 1.39)]                           # gate pad
    gds = write_cell(tmp_path / "m.gds", "m", boxes)
    geo = magic.read_geometry(gds, "m", guard=True, resistor=False)
    assert geo.ring.x0 == -1.87
    assert [s.x0 for s in geo.strips] == [-0.51, 0.28]
    assert len(geo.pads) == 1 and geo.pads[0].cy > 0


def test_resistor_ends(tmp_path):
    boxes = [(-0.855, -5.87, -0.625, 5.87), (-0.125, 3.2, 0.125, 5.3), (-0.125, -5.3, 0.125, -3.2)]
    gds = write_cell(tmp_path / "r.gds", "r", boxes)
    geo = magic.read_geometry(gds, "r", guard=True, resistor=True)
    assert geo.pads[0].cy > 0 and geo.bottom[0].cy < 0


def test_resistor_with_one_end_fails(tmp_path):
    gds = write_cell(tmp_path / "r.gds", "r", [(-0.855, -5.87, -0.625, 5.87), (-0.125, 3.2, 0.125, 5.3)])
    with pytest.raises(magic.MagicError):
        magic.read_geometry(gds, "r", guard=True, resistor=True)


def test_cell_without_metal_fails(tmp_path):
    gds = write_cell(tmp_path / "e.gds", "e", [])
    with pytest.raises(magic.MagicError):
        magic.read_geometry(gds, "e", guard=False, resistor=False)


def test_missing_cell_fails(tmp_path):
    gds = write_cell(tmp_path / "m.gds", "m", [(0, 0, 1, 1)])
    with pytest.raises(magic.MagicError):
        magic.read_geometry(gds, "other", guard=False, resistor=False)


# ---- Planner ---------------------------------------------------------------

def test_snap_to_the_grid():
    assert layout.snap(0.1234) == 0.125
    assert layout.snap(-0.0026) == -0.005


def test_via1_enclosures():
    drawn = layout.Layout()
    drawn.via1(1.0, 2.0)
    sizes = {c[1]: (round(c[4] - c[2], 3), round(c[5] - c[3], 3)) for c in drawn.commands}
    assert sizes["via1"] == (0.26, 0.26)
    assert sizes["metal1"] == (0.26, 0.32) and sizes["metal2"] == (0.26, 0.32)


def test_overlapping_nets_get_their_own_tracks():
    drawn = layout.Layout()
    for net, x in (("b", 1.0), ("A", 3.0), ("b", 5.0), ("c", 7.0), ("A", 9.0)):
        drawn.riser(net, x, 0.0)
    tracks = layout.route_channel(drawn, 10.0)
    assert tracks["A"] != tracks["b"] and tracks["A"] != tracks["c"]
    risers = [c for c in drawn.commands if c[1] == "metal3" and c[5] - c[3] > 1.0]
    assert len(risers) == 5


def test_nets_apart_share_a_track_in_either_order():
    for first, second in (((1.0, 2.0), (5.0, 6.0)), ((5.0, 6.0), (1.0, 2.0))):
        drawn = layout.Layout()
        for x in first:
            drawn.riser("p", x, 0.0)
        for x in second:
            drawn.riser("q", x, 0.0)
        tracks = layout.route_channel(drawn, 10.0)
        assert tracks["p"] == tracks["q"]


def test_nets_just_too_close_do_not_share():
    drawn = layout.Layout()
    for net, x in (("p", 1.0), ("p", 2.0), ("q", 2.0 + layout.TRACK_GAP - 0.005), ("q", 6.0)):
        drawn.riser(net, x, 0.0)
    tracks = layout.route_channel(drawn, 10.0)
    assert tracks["p"] != tracks["q"]
