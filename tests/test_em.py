import klayout.db as db
import pytest

from tools.em_mesh import METALS, VIAS, LayoutError, Net, check_nets, read_core, solve_net

# round numbers in place of the kit's, so that the expected figures follow by hand
SHEET = {name: 0.1 for name in METALS}
CUT = {name: 5.0 for name in VIAS}


def um(x0, y0, x1, y1):
    return db.Region(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))


def test_straight_strap_carries_its_current_per_width():
    # 1.2 mA along a Metal2 strap 2 um wide: 0.6 mA/um against 1 mA/um
    net = Net("strap", {"Metal2": um(0, 0, 20, 2)}, {}, [("Metal2", 19.0, 1.0)])
    result = solve_net(net, [("unit.E", "Metal2", um(0, 0, 1, 2), 1.2)], sheet=SHEET, cut=CUT)
    assert result.port_ma == pytest.approx(1.2, rel=1e-6)
    assert result.worst["Metal2"][0] == pytest.approx(0.6, rel=0.15)


def test_narrow_strap_fails():
    # the same current on 0.4 um of Metal1: 3 mA/um against 0.5 mA/um
    net = Net("strap", {"Metal1": um(0, 0, 20, 0.4)}, {}, [("Metal1", 19.8, 0.2)])
    result = solve_net(net, [("unit.C", "Metal1", um(0, 0, 1, 0.4), 1.2)], sheet=SHEET, cut=CUT)
    assert result.worst["Metal1"][0] == pytest.approx(6.0, rel=0.15)


def via_array(columns, rows):
    cuts = db.Region()
    for i in range(columns):
        for j in range(rows):
            x, y = 1.0 + 0.5 * i, 1.0 + 0.5 * j
            cuts += um(x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    return cuts


def pad_up_vias(cuts):
    # 0.9 mA from a Metal1 pad up through the cuts into a Metal2 strap
    net = Net("pad", {"Metal1": um(0.5, 0.5, 2.5, 2.5), "Metal2": um(0.5, 0.5, 12, 2.5)},
              {"Via1": cuts}, [("Metal2", 11.5, 1.5)])
    return solve_net(net, [("unit.C", "Metal1", um(0.5, 0.5, 2.5, 2.5), 0.9)], sheet=SHEET, cut=CUT)


def test_via_array_shares_the_current():
    # nine Via1: 0.1 mA a via against 0.2 mA
    result = pad_up_vias(via_array(3, 3))
    assert result.via_counts["Via1"] == 9
    assert result.worst["Via1"][0] == pytest.approx(0.5, rel=0.2)


def test_single_via_fails():
    result = pad_up_vias(via_array(1, 1))
    assert result.via_counts["Via1"] == 1
    assert result.worst["Via1"][0] == pytest.approx(4.5, rel=0.01)


def test_terminal_off_the_net_fails():
    net = Net("strap", {"Metal2": um(0, 0, 20, 2)}, {}, [("Metal2", 19.0, 1.0)])
    with pytest.raises(LayoutError):
        solve_net(net, [("unit.E", "Metal2", um(30, 0, 31, 2), 1.0)], sheet=SHEET, cut=CUT)


def write_gds(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stack_core")
    for text, x in labels:
        top.shapes(layout.layer(10, 0)).insert(db.Box(x * 1000, 0, x * 1000 + 2000, 2000))
        top.shapes(layout.layer(10, 25)).insert(db.Text(text, db.Trans(db.Vector(x * 1000 + 1000, 1000))))
    layout.write(str(path))


def test_reader_names_nets_by_their_labels(tmp_path):
    write_gds(tmp_path / "core.gds", [("gnd", 0), ("quad", 10)])
    core = read_core(tmp_path / "core.gds")
    assert set(core.nets) == {"gnd", "quad"}
    check_nets(core, ["gnd", "quad"], ["gnd", "quad"])


def test_missing_net_fails(tmp_path):
    write_gds(tmp_path / "core.gds", [("gnd", 0)])
    core = read_core(tmp_path / "core.gds")
    with pytest.raises(LayoutError):
        check_nets(core, ["gnd", "quad"], ["gnd", "quad"])


def test_missing_cell_fails(tmp_path):
    write_gds(tmp_path / "core.gds", [("gnd", 0)])
    with pytest.raises(LayoutError):
        read_core(tmp_path / "core.gds", cell_name="other")
