import json
from pathlib import Path

import pytest

from tools.cells_spice import subckt_pins, to_spice

CASES = Path(__file__).parent / "cases"
KIT = """.subckt nand2 Y A B VDD VSS
.ends
.subckt dff Q CLK D VDD VSS
.ends
"""


def netlist():
    return json.loads((CASES / "two_cells.json").read_text())


def test_pins_in_kit_order_with_supplies():
    text = to_spice(netlist(), "top", subckt_pins(KIT))
    lines = text.splitlines()
    assert lines[0] == ".subckt top a b clk q vddd gnd"
    assert "x1 mid a b vddd gnd nand2" in lines
    assert "xff_q q clk mid vddd gnd dff" in lines
    assert lines[-1] == ".ends top"


def test_pin_order_follows_the_kit_not_the_netlist():
    swapped = KIT.replace(".subckt nand2 Y A B", ".subckt nand2 A B Y")
    assert "x1 a b mid vddd gnd nand2" in to_spice(netlist(), "top", subckt_pins(swapped))


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="does not define"):
        to_spice(netlist(), "top", subckt_pins(KIT.replace("nand2", "nor2")))


def test_constant_pin_fails():
    design = netlist()
    design["modules"]["top"]["cells"]["gate"]["connections"]["B"] = ["1"]
    with pytest.raises(ValueError, match="constant"):
        to_spice(design, "top", subckt_pins(KIT))


def test_missing_pin_fails():
    design = netlist()
    del design["modules"]["top"]["cells"]["flop"]["connections"]["D"]
    with pytest.raises(ValueError, match="pin D"):
        to_spice(design, "top", subckt_pins(KIT))


def test_ports_sharing_a_net_fail():
    design = netlist()
    design["modules"]["top"]["ports"]["b"]["bits"] = [2]
    with pytest.raises(ValueError, match="share"):
        to_spice(design, "top", subckt_pins(KIT))
