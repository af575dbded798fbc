# ----------------------------------------------------------------------------
# test_slope_array.py   Slope array netlist and floorplan
# ----------------------------------------------------------------------------

from daeslope.fine import schedule, slope_array


def test_twenty_four_units_each_on_its_own_bottom_net():
    caps = [c for c in slope_array.capacitors(2.0, 2.0) if not c.dummy]
    assert len(caps) == 24
    assert sorted(c.bottom for c in caps) == sorted(f"D{u.name.upper()}" for u in schedule.units())
    assert {c.top for c in caps if c.name.startswith("xcp")} == {"VXP"}
    assert {c.top for c in caps if c.name.startswith("xcn")} == {"VXN"}


def test_dummies_ring_the_units_and_are_shorted():
    rows = slope_array.grid(2.0, 2.0)
    assert all(c.dummy for c in rows[0] + rows[-1])
    assert all(row[0].dummy and row[-1].dummy for row in rows)
    assert all(c.top == c.bottom == "VSS" for row in rows for c in row if c.dummy)
    assert sum(c.dummy for row in rows for c in row) == 24


def test_each_side_is_centred_on_the_array():
    rows = slope_array.grid(2.0, 2.0)
    middle = (len(rows) - 1) / 2
    for side in ("p", "n"):
        found = [r for r, row in enumerate(rows) for c in row if not c.dummy and c.name.startswith(f"xc{side}")]
        assert sum(found) / len(found) == middle


def test_ports_hold_every_bottom_net_once():
    ports = slope_array.ports()
    assert len(ports) == len(set(ports)) == 27
    assert ports[:2] == ["VXP", "VXN"] and ports[-1] == "VSS"
