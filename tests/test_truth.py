import os
import re

import pytest

from etalonlib.kit import KitError, read_header
from etalonlib.measure.truth import check_truth, judge_levels
from etalonlib.netlist import cut_netlist
from etalonlib.spice import SpiceError, read_values

VDD = 1.2
INVERTER = ("sg13g2_inv_2", ["A"], {"Y": "!(A)"})
NAND = ("sg13g2_nand2_1", ["A", "B"], {"Y": "!(A*B)"})

# A run of ngspice-45 on the kit read every settled level within 0.3 uV of its rail (the farthest
# was nand2_1 at A=1 B=1, 0.22 uV above ground), and the log prints 1 uV steps at 1.2 V.
SETTLED_V = 1e-3


def judge(cell, values):
    name, inputs, functions = cell
    return judge_levels(name, inputs, functions, values, VDD, "runs/truth")


# SIMULATED LEVELS
@pytest.fixture(scope="module")
def liberty_pins(kit):
    return read_header(kit["lib"], ["sg13g2_inv_2", "sg13g2_nand2_1"])["cells"]


def assert_on_rails(table):
    for row in table:
        for pin, output in row["outputs"].items():
            rail = VDD if output["logic"] else 0.0
            assert abs(output["volts"] - rail) < SETTLED_V, (row["inputs"], pin, output)


def test_truth_table_of_inv_2(cut_inv_2, liberty_pins, tmp_path):
    function = liberty_pins["sg13g2_inv_2"]["pins"]["Y"]["function"]
    table = check_truth("sg13g2_inv_2", cut_inv_2.read_text(), str(cut_inv_2), ["A"], {"Y": function},
                        VDD, tmp_path)
    assert [row["outputs"]["Y"]["logic"] for row in table] == [1, 0]
    assert_on_rails(table)


def test_truth_table_of_nand2_1(kit, liberty_pins, tmp_path):
    netlist = tmp_path / "sg13g2_nand2_1.sp"
    netlist.write_text(cut_netlist(kit["spice"], "sg13g2_nand2_1"))
    function = liberty_pins["sg13g2_nand2_1"]["pins"]["Y"]["function"]
    table = check_truth("sg13g2_nand2_1", netlist.read_text(), str(netlist), ["A", "B"], {"Y": function},
                        VDD, tmp_path)
    assert [row["inputs"] for row in table] == [{"A": 0, "B": 0}, {"A": 0, "B": 1}, {"A": 1, "B": 0},
                                                {"A": 1, "B": 1}]
    assert [row["outputs"]["Y"]["logic"] for row in table] == [1, 1, 1, 0]
    assert_on_rails(table)


def test_truth_table_stops_a_wrong_function(cut_inv_2, tmp_path):
    with pytest.raises(KitError, match="sg13g2_inv_2: Y = 1.2 V at A=0, .* logic 0 .*truth"):
        check_truth("sg13g2_inv_2", cut_inv_2.read_text(), str(cut_inv_2), ["A"], {"Y": "A"}, VDD, tmp_path)


# LEVEL LIMIT
def test_levels_just_inside_the_limit_pass():
    table = judge(INVERTER, {"out_y_0": 1.081, "out_y_1": 0.119})
    assert [row["outputs"]["Y"]["logic"] for row in table] == [1, 0]
    assert [row["outputs"]["Y"]["volts"] for row in table] == [1.081, 0.119]


@pytest.mark.parametrize("values, vector", [
    ({"out_y_0": 1.079, "out_y_1": 0.0}, "A=0"),
    ({"out_y_0": 1.2, "out_y_1": 0.121}, "A=1"),
    ({"out_y_0": 1.321, "out_y_1": 0.0}, "A=0"),
    ({"out_y_0": 1.2, "out_y_1": -0.121}, "A=1"),
])
def test_levels_just_outside_the_limit_fail(values, vector):
    with pytest.raises(KitError, match=f"sg13g2_inv_2: Y = .* V at {vector}, more than 0.12 V"):
        judge(INVERTER, values)


# WRONG LEVELS
def test_zero_read_as_one_fails():
    values = {"out_y_0": 1.2, "out_y_1": 1.2, "out_y_2": 1.2, "out_y_3": 1.2}
    with pytest.raises(KitError, match=r"sg13g2_nand2_1: Y = 1.2 V at A=1 B=1, .* 0 V rail of logic 0"):
        judge(NAND, values)


def test_one_read_as_zero_fails():
    values = {"out_y_0": 1.2, "out_y_1": 0.0, "out_y_2": 1.2, "out_y_3": 0.0}
    with pytest.raises(KitError, match=r"sg13g2_nand2_1: Y = 0 V at A=0 B=1, .* 1.2 V rail of logic 1"):
        judge(NAND, values)


@pytest.mark.parametrize("level", [None, float("nan"), "1.2", True])
def test_missing_or_unreadable_level_fails(level):
    values = {"out_y_0": 1.2, "out_y_1": 1.2, "out_y_2": 1.2, "out_y_3": level}
    if level is None:
        del values["out_y_3"]
    with pytest.raises(KitError, match="sg13g2_nand2_1: Y at A=1 B=1 has no readable level"):
        judge(NAND, values)


@pytest.mark.parametrize("vdd", [0.0, -1.2, float("nan")])
def test_unusable_supply_fails(vdd):
    with pytest.raises(KitError, match="sg13g2_inv_2: supply"):
        judge_levels("sg13g2_inv_2", ["A"], {"Y": "!(A)"}, {"out_y_0": 1.2, "out_y_1": 0.0}, vdd, "runs")


# NGSPICE LOG
def test_log_without_a_value_fails():
    log = "Circuit: * etalonlib truth sg13g2_inv_2\nout_y_0 = 1.200000e+00\n"
    with pytest.raises(SpiceError, match="runs/truth: measure failed or missing: out_y_1"):
        read_values(log, ["out_y_0", "out_y_1"], "runs/truth")


def test_log_with_a_garbled_number_fails():
    log = "out_y_0 = 1.2.3\nout_y_1 = 5.443739e-08\n"
    with pytest.raises(SpiceError, match="runs/truth: garbled value in the log: out_y_0 = '1.2.3'"):
        read_values(log, ["out_y_0", "out_y_1"], "runs/truth")


# The stand-in is called as ngspice -b -o deck.log deck.sp, so $3 names the log.
STAND_INS = {
    "no log": "#!/bin/sh\nexit 0\n",
    "garbled log": "#!/bin/sh\nprintf 'out_y_0 = 1.2.3\\nout_y_1 = 0.0\\n' > \"$3\"\nexit 0\n",
}


@pytest.mark.parametrize("stand_in, message", [("no log", "ngspice ended without writing deck.log"),
                                               ("garbled log", "garbled value in the log: out_y_0")])
def test_stand_in_ngspice_fails_the_truth_table(cut_inv_2, tmp_path, monkeypatch, stand_in, message):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(STAND_INS[stand_in])
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    base = tmp_path / "runs"
    with pytest.raises(SpiceError, match=re.escape(f"{base / 'truth'}: {message}")):
        check_truth("sg13g2_inv_2", cut_inv_2.read_text(), str(cut_inv_2), ["A"], {"Y": "!(A)"}, VDD, base)
