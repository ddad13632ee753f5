import itertools

import numpy as np
import pytest

from etalonlib.csm.model import read_table_text, subckt_text, table_text
from etalonlib.csm.tables import axis_values, capacitances, node_netlist
from etalonlib.interp import lookup
from etalonlib.kit import KitError
from etalonlib.netlist import cut_netlist
from etalonlib.spice import Deck, SpiceError, run_deck


# AXES
def test_axis_from_below_ground_to_above_the_supply():
    values = axis_values(1.2, 0.05)
    assert values.size == 33
    assert (values[0], values[16], values[-1]) == (pytest.approx(-0.2), pytest.approx(0.6), pytest.approx(1.4))
    assert np.allclose(np.diff(values), 0.05, rtol=1e-9, atol=0)


@pytest.mark.parametrize("step", [0.07, 0.3])
def test_step_that_does_not_divide_the_range_fails(step):
    with pytest.raises(KitError, match="whole"):
        axis_values(1.2, step)


def test_axis_of_three_points_fails():
    with pytest.raises(KitError):
        axis_values(1.2, 0.8)


# NETLIST WITH THE STACK NODE AS A PORT
@pytest.fixture(scope="module")
def nand4(kit):
    return cut_netlist(kit["spice"], "sg13g2_nand4_1")


def devices_of(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in ("X", "x")}


def test_stack_node_becomes_the_last_port(nand4):
    text = node_netlist(nand4, "sg13g2_nand4_1", "net5")
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0] == ".subckt sg13g2_nand4_1_net5 Y A B C D VDD VSS net5"
    assert lines[-1] == ".ends sg13g2_nand4_1_net5"
    assert devices_of(text) == devices_of(nand4)


def test_merged_nodes_join_the_stack_node(nand4):
    text = node_netlist(nand4, "sg13g2_nand4_1", "net5", ("net3", "net2"))
    assert text.splitlines()[1].split()[:2] == [".subckt", "sg13g2_nand4_1_net5_lumped"]
    devices = devices_of(text)
    assert devices["XN0"][1:5] == ["Y", "A", "net5", "VSS"]
    assert devices["XN1"][1:5] == ["net5", "B", "net5", "VSS"]
    assert devices["XN2"][1:5] == ["net5", "C", "net5", "VSS"]
    assert devices["XN3"][1:5] == ["net5", "D", "VSS", "VSS"]
    # models and parameters stay as cut
    original = devices_of(nand4)
    assert all(words[5:] == original[name][5:] for name, words in devices.items())


# A node named inside the model or a comment must stay as it is
NAMED = """.subckt stack3 Y A B C VDD VSS
* n1 and n2 lie between the devices
XN0 Y A n1 VSS sg13_lv_nmos w=1u l=130n
XN1 n1 B n2 VSS sg13_lv_nmos w=1u l=130n
XN2 n2 C VSS VSS sg13_lv_nmos w=1u l=130n
XP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n
.ends
"""


def test_merged_nodes_change_device_terminals_only():
    text = node_netlist(NAMED, "stack3", "n2", ("n1",))
    assert "* n1 and n2 lie between the devices" in text.splitlines()
    assert devices_of(text)["XN0"][1:4] == ["Y", "A", "n2"]
    assert ".subckt stack3_n2_lumped Y A B C VDD VSS n2" in text.splitlines()


def test_node_that_is_a_port_fails(nand4):
    with pytest.raises(KitError, match="port already"):
        node_netlist(nand4, "sg13g2_nand4_1", "Y")


def test_node_that_no_device_reaches_fails(nand4):
    with pytest.raises(KitError, match="no device reaches"):
        node_netlist(nand4, "sg13g2_nand4_1", "net9")


def test_node_named_only_in_a_comment_fails():
    with pytest.raises(KitError, match="no device reaches"):
        node_netlist(NAMED.replace("n1 and n2 lie", "n7 n8 lie"), "stack3", "n7")


# TABLE FILES
def test_table_round_trip_in_two_dimensions():
    axes = [np.array([-0.2, 0.2, 0.6, 1.0, 1.4]), np.array([-0.2, 0.3, 0.8, 1.4])]
    values = np.arange(20.0).reshape(4, 5) * 1e-5 - 7e-5
    read_axes, read_values = read_table_text(table_text(axes, values, "two"))
    assert all(np.array_equal(mine, theirs) for mine, theirs in zip(read_axes, axes))
    assert np.allclose(read_values, values, rtol=1e-9, atol=0)


def test_table_round_trip_in_three_dimensions():
    axes = [np.array([-0.2, 0.3, 0.8, 1.4]), np.array([-0.2, 0.2, 0.6, 1.0, 1.4]),
            np.array([0.0, 0.25, 0.5, 0.75, 1.0, 1.25])]
    values = np.arange(120.0).reshape(6, 5, 4) * 1e-6
    text = table_text(axes, values, "three")
    assert text.count("*table") == 6
    read_axes, read_values = read_table_text(text)
    assert all(np.array_equal(mine, theirs) for mine, theirs in zip(read_axes, axes))
    assert np.allclose(read_values, values, rtol=1e-9, atol=0)


def test_table_of_wrong_shape_fails():
    axes = [np.linspace(0, 1, 5), np.linspace(0, 1, 4)]
    with pytest.raises(KitError, match="shape"):
        table_text(axes, np.zeros((5, 4)), "transposed")


def test_table_with_a_value_that_is_not_finite_fails():
    values = np.zeros((4, 4))
    values[2, 1] = np.nan
    with pytest.raises(KitError, match="not finite"):
        table_text([np.linspace(0, 1, 4)] * 2, values, "nan")


def test_table_axis_of_three_points_fails():
    with pytest.raises(KitError, match="fewer than 4"):
        table_text([np.linspace(0, 1, 3), np.linspace(0, 1, 4)], np.zeros((4, 3)), "short")


# CAPACITANCES
FF = 1e-15
ENTRIES = [
    {"c_in_in": 5.0, "c_in_out": -2.0, "c_out_in": -2.2, "c_out_out": 3.0,
     "c_in_node": -0.5, "c_node_in": -0.7, "c_node_node": 2.0, "c_out_node": -0.1, "c_node_out": -0.1},
    {"c_in_in": 7.0, "c_in_out": -2.4, "c_out_in": -2.6, "c_out_out": 5.0,
     "c_in_node": -0.7, "c_node_in": -0.9, "c_node_node": 3.0, "c_out_node": -0.3, "c_node_out": -0.3},
]


def in_farads(entries):
    return [{name: value * FF for name, value in entry.items()} for entry in entries]


def test_capacitances_of_a_two_dimensional_table():
    # means: c_in_in 6, c_in_out -2.2, c_out_in -2.4, c_out_out 4 (fF)
    result = capacitances(in_farads(ENTRIES), None)
    assert result == {"ci": pytest.approx(3.7 * FF), "cm": pytest.approx(2.3 * FF), "co": pytest.approx(1.7 * FF)}


def test_capacitances_with_a_stack_node():
    # means: c_in_node -0.6, c_node_in -0.8, c_node_node 2.5 (fF)
    result = capacitances(in_farads(ENTRIES), "net1")
    assert result == {"ci": pytest.approx(3.0 * FF), "cm": pytest.approx(2.3 * FF), "co": pytest.approx(1.7 * FF),
                      "cmn": pytest.approx(0.7 * FF), "cn": pytest.approx(1.8 * FF)}


def test_negative_capacitance_fails():
    entries = [dict(entry, c_out_out=1.0) for entry in ENTRIES]
    with pytest.raises(SpiceError, match="co"):
        capacitances(in_farads(entries), None)


# TABLE SOURCES IN NGSPICE
GRID = axis_values(1.2, 0.32)           # -0.2 to 1.4 V in six points
BIAS = {"in": 1.31, "out": 1.17, "node": 1.23}   # off the grid, in the last interval of each axis


def out_current(x, y, z=0.0):
    return 1e-4 * (x ** 2 + 3 * y + 0.5 * x * y + 2 * z ** 2 - y * z + 0.7 * x * z)


def node_current(x, y, z):
    return 1e-5 * (z ** 3 - 2 * x * z + y - 0.4 * x * y * z)


def trilinear(values, x, y, z):
    planes = [lookup(GRID, GRID, plane, y, x) for plane in values]
    return float(np.interp(z, GRID, planes))


def table_source_run(tmp_path, tables):
    """Operating point of the table sources as the playback subcircuit writes them, with every
    table input held at BIAS. Returns the currents into out (and nd) from the sources."""
    node = "net1" if "node" in tables else None
    axes = [GRID, GRID] + ([GRID] if node else [])
    for label, values in tables.items():
        (tmp_path / f"{label}.tbl").write_text(table_text(axes, values, label))
    model = {"cell": "sg13g2_nand2_1", "related_pin": "B", "pin": "Y", "side": {"A": 1}, "input_edge": "rise",
             "node": node, "capacitances": {"ci": 1e-15, "cm": 1e-15, "co": 1e-15, "cmn": 1e-15, "cn": 1e-15},
             "operating_point": BIAS, "tables": {label: f"{label}.tbl" for label in tables}}
    sources = [line for line in subckt_text(model, tmp_path).splitlines() if line.startswith(("a_", ".model"))]
    assert len(sources) == 2 * len(tables)
    assert all(f'file="{tmp_path.resolve()}/' in line for line in sources if line.startswith(".model"))
    held = [f"vin in 0 {BIAS['in']}", f"vout out 0 {BIAS['out']}"] + ([f"vnd nd 0 {BIAS['node']}"] if node else [])
    prints = ["let i_out = i(vout)", "print i_out"] + (["let i_node = i(vnd)", "print i_node"] if node else [])
    text = "\n".join(["* table sources at one bias point"] + held + sources
                     + [".control", "set numdgt=12", "op"] + prints + ["quit", ".endc", ".end"]) + "\n"
    return run_deck(Deck("tables", text, ["i_out"] + (["i_node"] if node else [])), tmp_path / "run")


def test_table2d_source_interpolates_input_by_output(tmp_path):
    y, x = np.meshgrid(GRID, GRID, indexing="ij")
    values = out_current(x, y)                     # [out][in]
    assert len({values[0, 0], values[0, -1], values[-1, 0], values[-1, -1]}) == 4
    expected = lookup(GRID, GRID, values, BIAS["out"], BIAS["in"])
    transposed = lookup(GRID, GRID, values.T, BIAS["out"], BIAS["in"])
    assert abs(transposed - expected) > 1e-3 * abs(expected)
    assert expected != pytest.approx(out_current(BIAS["in"], BIAS["out"]), rel=1e-3)

    current = table_source_run(tmp_path, {"out": values})["i_out"]
    assert current == pytest.approx(expected, rel=1e-6)


def test_table3d_source_interpolates_input_by_output_by_node(tmp_path):
    z, y, x = np.meshgrid(GRID, GRID, GRID, indexing="ij")
    tables = {"out": out_current(x, y, z), "node": node_current(x, y, z)}   # [node][out][in]
    point = (BIAS["in"], BIAS["out"], BIAS["node"])
    expected = {label: trilinear(values, *point) for label, values in tables.items()}
    for label, values in tables.items():
        for order in itertools.permutations(range(3)):
            if order != (0, 1, 2):
                swapped = trilinear(values.transpose(order), *point)
                assert abs(swapped - expected[label]) > 1e-3 * abs(expected[label]), (label, order)

    run = table_source_run(tmp_path, tables)
    assert run["i_out"] == pytest.approx(expected["out"], rel=1e-6)
    assert run["i_node"] == pytest.approx(expected["node"], rel=1e-6)
