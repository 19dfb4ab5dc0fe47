"""Cell reader tests"""

import itertools
from pathlib import Path

import pytest

from pilot_skew.cells import CellError, evaluate, liberty_function, read_cell
from pilot_skew.kits import KitError, get_kit

CASES = Path(__file__).parent / "cases"

# Expected per cell: inputs, output, function, arc count, leakage state count
EXPECTED = {
    "nand3_1": (("A", "B", "C"), "Y", "!(A&B&C)", 3, 8),
    "nor2_1": (("A", "B"), "Y", "!(A|B)", 2, 4),
    "a21oi_1": (("A1", "A2", "B1"), "Y", "!((A1&A2)|B1)", 5, 8),
    "mux2_1": (("A0", "A1", "S"), "X", "(A0&!S)|(A1&S)", 6, 8),
    "xor2_1": (("A", "B"), "X", "(A&!B)|(!A&B)", 4, 4),
    "inv_1": (("A",), "Y", "!A", 1, 2),
    "buf_1": (("A",), "X", "A", 1, 2),
}

PORTS = {
    "sky130hd": lambda inputs, output: inputs + ("VGND", "VNB", "VPB", "VPWR", output),
    "sg13g2": lambda inputs, output: (output,) + inputs + ("VDD", "VSS"),
}

KITS = sorted(PORTS)


def sky130():
    return get_kit("sky130hd")


def check_function(cell, output):
    for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
        vector = dict(zip(cell.inputs, bits))
        assert evaluate(cell.functions[output], vector) == cell.output_of(vector, output)


# Real kit cells

@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("short", sorted(EXPECTED))
def test_kit_cell(kit_name, short):
    inputs, output, function, arcs, states = EXPECTED[short]
    kit = get_kit(kit_name)
    cell = read_cell(kit, short)
    print(f"{kit_name} {cell.name}: {output} = {cell.functions[output]}, "
          f"{len(cell.arcs)} arcs, {len(cell.states())} states")

    assert cell.name == kit.cell_name(short)
    assert cell.kit == kit.short
    assert cell.ports == PORTS[kit_name](inputs, output)
    assert cell.inputs == inputs
    assert cell.outputs == (output,)
    assert cell.supplies == {pin: kit.supplies[pin] for pin in cell.ports if pin in kit.supplies}
    assert cell.functions == {output: function}
    assert len(cell.arcs) == arcs
    assert len(cell.states()) == states
    assert len(cell.tables[output]) == states
    check_function(cell, output)

    # check every arc against its own side state
    for arc in cell.arcs:
        assert arc.output == output
        vector = dict(arc.side)
        vector[arc.input] = 1
        high = cell.output_of(vector)
        vector[arc.input] = 0
        assert cell.output_of(vector) != high
        assert arc.sense == ("positive_unate" if high else "negative_unate")
        if len(inputs) == 1:
            assert arc.when == "" and arc.sdf_cond == ""
        else:
            assert evaluate(arc.when, vector) == 1
            assert [pin for pin, _ in arc.side] == [pin for pin in inputs if pin != arc.input]


@pytest.mark.parametrize("kit_name", KITS)
def test_xor2_senses(kit_name):
    cell = read_cell(kit_name, "xor2_1")
    arcs = [arc for arc in cell.arcs if arc.input == "A"]
    print(f"{kit_name} xor2_1 A: " + ", ".join(f"{arc.when} {arc.sense}" for arc in arcs))
    assert [(arc.when, arc.sdf_cond, arc.sense) for arc in arcs] == [
        ("!B", "B==1'b0", "positive_unate"),
        ("B", "B==1'b1", "negative_unate"),
    ]


@pytest.mark.parametrize("kit_name", KITS)
def test_arc_conditions(kit_name):
    nand3 = read_cell(kit_name, "nand3_1")
    print(f"{kit_name} nand3_1 conditions: " + ", ".join(arc.when for arc in nand3.arcs))
    assert [(arc.input, arc.when, arc.sdf_cond) for arc in nand3.arcs] == [
        ("A", "B&C", "B==1'b1 && C==1'b1"),
        ("B", "A&C", "A==1'b1 && C==1'b1"),
        ("C", "A&B", "A==1'b1 && B==1'b1"),
    ]
    assert all(arc.sense == "negative_unate" for arc in nand3.arcs)

    a21oi = read_cell(kit_name, "a21oi_1")
    b1 = [arc.when for arc in a21oi.arcs if arc.input == "B1"]
    assert b1 == ["!A1&!A2", "!A1&A2", "A1&!A2"]

    mux2 = read_cell(kit_name, "mux2_1")
    select = [(arc.when, arc.sense) for arc in mux2.arcs if arc.input == "S"]
    assert select == [("!A0&A1", "positive_unate"), ("A0&!A1", "negative_unate")]


@pytest.mark.parametrize("kit_name", KITS)
def test_leakage_states(kit_name):
    cell = read_cell(kit_name, "nor2_1")
    states = cell.states()
    print(f"{kit_name} nor2_1 states: " + ", ".join(when for _, when in states))
    assert states == [
        ({"A": 0, "B": 0}, "!A&!B"),
        ({"A": 0, "B": 1}, "!A&B"),
        ({"A": 1, "B": 0}, "A&!B"),
        ({"A": 1, "B": 1}, "A&B"),
    ]
    assert [cell.output_of(vector) for vector, _ in states] == [1, 0, 0, 0]


@pytest.mark.parametrize("kit_name", KITS)
def test_devices(kit_name):
    kit = get_kit(kit_name)
    cell = read_cell(kit, "nand3_1")
    print(f"{kit_name} nand3_1 devices: " + " ".join(device.name for device in cell.devices))
    assert len(cell.devices) == 6
    assert sorted(device.polarity for device in cell.devices) == ["n"] * 3 + ["p"] * 3
    assert {device.model for device in cell.devices} == set(kit.devices)
    for device in cell.devices:
        assert device.line.startswith(device.name + " ")
        assert "w" in device.params and "l" in device.params


# Hand-written netlists

def test_continuation_and_case():
    cell = read_cell(sky130(), "nand2_1", netlist=CASES / "cells_nand2.spice")
    print(f"{cell.name}: ports {' '.join(cell.ports)}, {cell.functions}")
    assert cell.ports == ("Y", "A", "B", "VGND", "VNB", "VPB", "VPWR")
    assert cell.inputs == ("A", "B")
    assert cell.functions == {"Y": "!(A&B)"}
    assert cell.devices[0].params == {"w": "1e+06u", "l": "150000u"}
    assert len(cell.arcs) == 2


def test_minimiser():
    # check every two-input function round trips through its string
    for table in itertools.product((0, 1), repeat=4):
        function = liberty_function(("A", "B"), table)
        for index, bits in enumerate(itertools.product((0, 1), repeat=2)):
            assert evaluate(function, dict(zip(("A", "B"), bits))) == table[index]
    print("two-input functions round trip")

    # check every three-input function
    inputs = ("A", "B", "C")
    for table in itertools.product((0, 1), repeat=8):
        function = liberty_function(inputs, table)
        for index, bits in enumerate(itertools.product((0, 1), repeat=3)):
            assert evaluate(function, dict(zip(inputs, bits))) == table[index], function
    print("three-input functions round trip")


# Errors

ERROR_CASES = [
    ("cells_garbled.spice", "inv_1", "fields"),
    ("cells_no_ends.spice", "inv_1", "no .ends"),
    ("cells_polarity.spice", "inv_1", "n-type nor p-type"),
    ("cells_floating.spice", "inv_1", "output Y floats for A=1"),
    ("cells_contention.spice", "nor2_1", "output Y sees contention for A=0 B=1"),
    ("cells_empty.spice", "inv_1", "no .subckt"),
]


@pytest.mark.parametrize("file_name, short, message", ERROR_CASES)
def test_bad_netlist(file_name, short, message):
    with pytest.raises(CellError, match=message.replace(".", r"\.")) as caught:
        read_cell(sky130(), short, netlist=CASES / file_name)
    print(f"{file_name}: {caught.value}")


@pytest.mark.parametrize("kit_name", KITS)
def test_missing_cell(kit_name):
    with pytest.raises(CellError, match="is not in") as caught:
        read_cell(kit_name, "nand7_1")
    print(f"{kit_name}: {caught.value}")


def test_missing_netlist():
    with pytest.raises(CellError, match="does not exist"):
        read_cell(sky130(), "inv_1", netlist=CASES / "cells_absent.spice")
    print("absent netlist refused")


def test_unknown_kit():
    with pytest.raises(KitError) as caught:
        get_kit("nokit")
    print(f"nokit: {caught.value}")


def test_bad_vector():
    cell = read_cell(sky130(), "nand3_1")
    with pytest.raises(CellError, match="no level for C"):
        cell.output_of({"A": 1, "B": 1})
    with pytest.raises(CellError, match="not 0 or 1"):
        cell.output_of({"A": 1, "B": 1, "C": 2})
    print("incomplete and out-of-range vectors refused")
