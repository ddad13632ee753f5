import os
import copy
import subprocess
import sys

import numpy as np
import pytest

from conftest import CELLS
from etalonlib import cli
from etalonlib import kit as kitmod


# NETLIST CUTTING
@pytest.fixture(scope="module")
def spice_text(kit):
    return kit["spice"].read_text()


@pytest.mark.parametrize("cell", CELLS)
def test_cut_netlist_matches_kit_device_by_device(kit, spice_text, cell):
    kitmod.compare_cut(kitmod.cut_netlist(kit["spice"], cell), spice_text, cell)


def test_cut_of_unknown_cell_fails(kit):
    with pytest.raises(kitmod.KitError, match="no subcircuit"):
        kitmod.cut_netlist(kit["spice"], "sg13g2_nosuchcell")


# NETLIST COMPARISON
def device_line(text, device):
    return next(line for line in text.splitlines() if line.split()[:1] == [device])


def edit_device(text, device, old, new):
    line = device_line(text, device)
    assert old in line.split(), f"{old} is not on the line of {device}"
    return text.replace(line, " ".join(new if word == old else word for word in line.split()), 1)


def split_line(line):
    words = line.split()
    return (" ".join(words[:6]) + "\n* split\n+ " + " ".join(words[6:9]) + "\n  + "
            + " ".join(words[9:]))


def kit_body(spice_text, cell):
    start = spice_text.index(f".subckt {cell} ")
    return spice_text[start:spice_text.index(".ends", start)]


@pytest.fixture(scope="module")
def cut_a21oi(kit):
    return kitmod.cut_netlist(kit["spice"], "sg13g2_a21oi_1")


@pytest.fixture(scope="module")
def cut_inv(kit):
    return kitmod.cut_netlist(kit["spice"], "sg13g2_inv_2")


def test_doubled_length_fails(cut_a21oi, spice_text):
    cut = edit_device(cut_a21oi, "XN1", "l=130.00n", "l=260.00n")
    with pytest.raises(kitmod.KitError,
                       match="sg13g2_a21oi_1: .*device XN1: l is 260.00n in the cut, 130.00n in the kit"):
        kitmod.compare_cut(cut, spice_text, "sg13g2_a21oi_1")


@pytest.mark.parametrize("width", ["1.49u", "1.4800001u", "1.47u"])
def test_changed_width_fails(cut_inv, spice_text, width):
    cut = edit_device(cut_inv, "XN0", "w=1.48u", f"w={width}")
    with pytest.raises(kitmod.KitError, match=f"device XN0: w is {width} in the cut, 1.48u in the kit"):
        kitmod.compare_cut(cut, spice_text, "sg13g2_inv_2")


def test_same_width_in_another_form_passes(cut_inv, spice_text):
    cut = edit_device(cut_inv, "XN0", "w=1.48u", "w=1480n")
    cut = edit_device(cut, "XP0", "w=2.24u", "W=2.24E-6")
    kitmod.compare_cut(cut, spice_text, "sg13g2_inv_2")


def test_dropped_device_fails(cut_a21oi, spice_text):
    cut = cut_a21oi.replace(device_line(cut_a21oi, "XP1") + "\n", "")
    with pytest.raises(kitmod.KitError, match="device XP1 of the kit is missing from the cut"):
        kitmod.compare_cut(cut, spice_text, "sg13g2_a21oi_1")


def test_added_device_fails(cut_inv, spice_text):
    extra = device_line(cut_inv, "XN0").replace("XN0", "XN1", 1)
    cut = cut_inv.replace(".ends", extra + "\n.ends")
    with pytest.raises(kitmod.KitError, match="device XN1 of the cut is not in the kit"):
        kitmod.compare_cut(cut, spice_text, "sg13g2_inv_2")


def test_renamed_net_fails(cut_a21oi, spice_text):
    cut = cut_a21oi.replace(" net1 ", " net9 ")
    with pytest.raises(kitmod.KitError, match="device XN1: nodes are Y A1 net9 VSS in the cut, "
                                              "Y A1 net1 VSS in the kit"):
        kitmod.compare_cut(cut, spice_text, "sg13g2_a21oi_1")


def test_swapped_ports_fail(cut_a21oi, spice_text):
    cut = cut_a21oi.replace("Y A1 A2 B1 VDD VSS", "Y A2 A1 B1 VDD VSS", 1)
    with pytest.raises(kitmod.KitError, match="ports are Y A2 A1 B1 VDD VSS in the cut"):
        kitmod.compare_cut(cut, spice_text, "sg13g2_a21oi_1")


@pytest.mark.parametrize("device, old, new, message", [
    ("XP0", "sg13_lv_pmos", "sg13_hv_pmos", "device XP0: model is sg13_hv_pmos in the cut"),
    ("XN0", "ng=2", "", "device XN0: parameter ng is missing from the cut"),
    ("XN0", "m=1", "m=1 nf=2", "device XN0: parameter nf of the cut is not in the kit"),
])
def test_changed_model_or_parameter_fails(cut_inv, spice_text, device, old, new, message):
    cut = edit_device(cut_inv, device, old, new)
    with pytest.raises(kitmod.KitError, match=message):
        kitmod.compare_cut(cut, spice_text, "sg13g2_inv_2")


def test_continuation_lines_on_both_sides_pass(cut_a21oi, spice_text):
    cut = cut_a21oi.replace(device_line(cut_a21oi, "XN1"), split_line(device_line(cut_a21oi, "XN1")))
    cut = cut.replace("Y A1 A2 B1 VDD VSS", "Y A1 A2\n+ B1 VDD VSS", 1)
    body = kit_body(spice_text, "sg13g2_a21oi_1")
    split_kit = spice_text.replace(body, body.replace(device_line(body, "XP2"),
                                                      split_line(device_line(body, "XP2"))))
    kitmod.compare_cut(cut, split_kit, "sg13g2_a21oi_1")

    doubled = cut.replace("+ w=740.00n l=130.00n", "+ w=740.00n l=260.00n")
    assert doubled != cut
    with pytest.raises(kitmod.KitError, match="device XN1: l is 260.00n in the cut"):
        kitmod.compare_cut(doubled, split_kit, "sg13g2_a21oi_1")


def test_doubled_length_in_a_kit_continuation_fails(cut_a21oi, spice_text):
    body = kit_body(spice_text, "sg13g2_a21oi_1")
    faulty = split_line(device_line(body, "XN1")).replace("l=130.00n", "l=260.00n")
    kit_text = spice_text.replace(body, body.replace(device_line(body, "XN1"), faulty))
    with pytest.raises(kitmod.KitError, match="device XN1: l is 130.00n in the cut, 260.00n in the kit"):
        kitmod.compare_cut(cut_a21oi, kit_text, "sg13g2_a21oi_1")


@pytest.mark.parametrize("garble, message", [
    (lambda cut: "+ stray\n" + cut, "continuation line with no line before it"),
    (lambda cut: cut.replace(".ends", ""), "has no .ends"),
    (lambda cut: cut.replace("sg13g2_inv_2", "sg13g2_inv_4"), "subcircuit sg13g2_inv_4 besides"),
    (lambda cut: "", "no subcircuit sg13g2_inv_2"),
    (lambda cut: cut + "XN9 Y A VSS VSS sg13_lv_nmos w=1u l=130n\n", "statement outside subcircuit"),
    (lambda cut: cut + cut, "second subcircuit sg13g2_inv_2"),
    (lambda cut: cut.replace("l=130.00n", "l=130.00mil", 1), "unreadable SPICE number '130.00mil'"),
    (lambda cut: cut.replace("ng=2", "ng=", 1), "garbled parameter 'ng='"),
    (lambda cut: cut.replace("m=1", "m=1 m=2", 1), "parameter m given twice"),
    (lambda cut: cut.replace("m=1", "m=1 extra", 1), "'extra' follows the parameters of XN0"),
    (lambda cut: cut.replace(".ends", "XN9 sg13_lv_nmos\n.ends"), "device XN9 lacks nodes or a model"),
    (lambda cut: cut.replace(".ends", ".param wide=2u\n.ends"), "control line .param inside"),
    (lambda cut: cut.replace(".ends", device_line(cut, "XN0") + "\n.ends"), "device XN0 appears twice"),
])
def test_garbled_cut_fails(cut_inv, spice_text, garble, message):
    with pytest.raises(kitmod.KitError, match=message):
        kitmod.compare_cut(garble(cut_inv), spice_text, "sg13g2_inv_2")


def test_garbled_kit_side_fails(cut_inv, spice_text):
    renamed = spice_text.replace(".subckt sg13g2_inv_2 ", ".subckt sg13g2_other ")
    with pytest.raises(kitmod.KitError, match="kit netlist: no subcircuit sg13g2_inv_2"):
        kitmod.compare_cut(cut_inv, renamed, "sg13g2_inv_2")

    body = kit_body(spice_text, "sg13g2_inv_2")
    garbled = spice_text.replace(body, body.replace("l=130.00n", "l=130.00mil", 1))
    with pytest.raises(kitmod.KitError, match=r"kit netlist line \d+: unreadable SPICE number"):
        kitmod.compare_cut(cut_inv, garbled, "sg13g2_inv_2")

    empty = ".subckt sg13g2_inv_2 Y A VDD VSS\n.ends\n"
    with pytest.raises(kitmod.KitError, match="kit subcircuit sg13g2_inv_2 holds no devices"):
        kitmod.compare_cut(empty, empty, "sg13g2_inv_2")


# KIT AND NETLIST STEPS
def test_netlist_step_writes_a_compared_netlist_once(tmp_path, capsys):
    assert cli.main(["--build", str(tmp_path), "kit", "sg13g2_inv_2", "sg13g2_a21oi_1"]) == 0
    assert (tmp_path / "kit" / "header.json").is_file()
    assert not (tmp_path / "netlists").exists()

    assert cli.main(["--build", str(tmp_path), "netlist", "sg13g2_a21oi_1"]) == 0
    netlist = tmp_path / "netlists" / "sg13g2_a21oi_1.sp"
    assert netlist.is_file()
    assert "sg13g2_a21oi_1: written" in capsys.readouterr().out

    # An unchanged cut keeps its file, so make does not measure the cell again
    os.utime(netlist, (1_000_000, 1_000_000))
    assert cli.main(["--build", str(tmp_path), "netlist", "sg13g2_a21oi_1"]) == 0
    assert "sg13g2_a21oi_1: unchanged" in capsys.readouterr().out
    assert netlist.stat().st_mtime == 1_000_000

    assert cli.main(["--build", str(tmp_path), "netlist", "sg13g2_nand2_1"]) == 1
    assert "sg13g2_nand2_1 is not in the kit header" in capsys.readouterr().err


def test_netlist_step_stops_on_a_cutter_fault(tmp_path, capsys, monkeypatch):
    cut_netlist = kitmod.cut_netlist

    def faulty_cut(spice_path, cell):
        text = cut_netlist(spice_path, cell)
        if cell == "sg13g2_a21oi_1":
            return edit_device(text, "XN1", "l=130.00n", "l=260.00n")
        return text

    assert cli.main(["--build", str(tmp_path), "kit", "sg13g2_inv_2", "sg13g2_a21oi_1"]) == 0
    monkeypatch.setattr(kitmod, "cut_netlist", faulty_cut)
    assert cli.main(["--build", str(tmp_path), "netlist", "sg13g2_inv_2"]) == 0
    assert cli.main(["--build", str(tmp_path), "netlist", "sg13g2_a21oi_1"]) == 1
    error = capsys.readouterr().err
    assert "etalonlib netlist: error: sg13g2_a21oi_1: " in error
    assert "device XN1: l is 260.00n in the cut, 130.00n in the kit" in error
    assert "Traceback" not in error
    assert not (tmp_path / "netlists" / "sg13g2_a21oi_1.sp").exists()


def test_kit_step_of_a_cell_without_netlist_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(kitmod, "subckt_text", lambda text, cell: (_ for _ in ()).throw(
        kitmod.KitError(f"no subcircuit {cell} in the kit netlist")))
    assert cli.main(["--build", str(tmp_path), "kit", "sg13g2_inv_2"]) == 1
    assert "no subcircuit sg13g2_inv_2" in capsys.readouterr().err
    assert not (tmp_path / "kit" / "header.json").exists()


# SPICE NUMBERS
@pytest.mark.parametrize("text, value", [
    ("130.00n", 130e-9), ("1.48u", 1.48e-6), ("2.812e-13", 2.812e-13), ("3e-06", 3e-6), ("1", 1.0),
    ("1.48U", 1.48e-6), ("1MEG", 1e6), ("1m", 1e-3), ("2k", 2e3), ("1g", 1e9), ("1t", 1e12),
    ("5p", 5e-12), ("5f", 5e-15), (".5", 0.5), ("-2.5e+1", -25.0),
])
def test_spice_numbers(text, value):
    assert kitmod.spice_number(text) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text", ["1mil", "1.5a", "1.12um", "1megohm", "1e", "w1", "1.2.3", "", "n",
                                  "1 u"])
def test_unknown_spice_suffixes_fail(text):
    with pytest.raises(kitmod.KitError, match="unreadable SPICE number"):
        kitmod.spice_number(text)


# KIT NAME AND PATHS
def test_made_up_kit_name_fails():
    with pytest.raises(kitmod.KitError, match="unknown kit 'nokit'"):
        kitmod.kit_paths("nokit")


def test_made_up_kit_name_fails_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "etalonlib.cli", "--build", str(tmp_path), "kit",
                             "--kit", "nokit", "sg13g2_inv_2"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "unknown kit 'nokit'" in result.stderr
    assert "Traceback" not in result.stderr


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kitmod.KitError, match="PDK_ROOT"):
        kitmod.kit_paths()


def test_spice_env_names_the_kit(kit, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    assert kitmod.spice_env()["PDK"] == "ihp-sg13g2"


# HEADER
@pytest.fixture(scope="module")
def header(kit):
    return kitmod.read_header(kit["lib"], ["sg13g2_inv_2", "sg13g2_nand4_1"])


def test_header_units_and_thresholds(header):
    assert header["units"]["time_unit"] == "1ns"
    assert header["units"]["capacitive_load_unit"] == ["1", "pf"]
    assert header["scale"]["time"] == 1e-9
    assert header["scale"]["capacitance"] == 1e-12
    numbers = header["numbers"]
    assert numbers["slew_derate_from_library"] == 1
    assert (numbers["slew_lower_threshold_pct_rise"], numbers["slew_upper_threshold_pct_rise"]) == (20, 80)
    assert numbers["input_threshold_pct_fall"] == 50
    assert header["operating_conditions"] == {"name": "sg13g2_stdcell_typ_1p20V_25C", "process": 1.0,
                                              "temperature": 25.0, "voltage": 1.2}


def test_header_cells(header):
    inv = header["cells"]["sg13g2_inv_2"]
    assert inv["pins"]["Y"]["function"] == "!(A)"
    assert inv["pins"]["Y"]["max_capacitance"] == pytest.approx(0.6e-12)
    assert inv["pins"]["A"] == {"direction": "input", "max_transition": pytest.approx(2.5074e-9)}
    index = inv["indices"]["A->Y"]
    assert len(index["slews"]) == 7 and index["slews"][0] == pytest.approx(18.6e-12)
    assert index["loads"][-1] == pytest.approx(0.6e-12)
    assert set(header["cells"]["sg13g2_nand4_1"]["indices"]) == {"A->Y", "B->Y", "C->Y", "D->Y"}


def test_header_of_unknown_cell_fails(kit):
    with pytest.raises(kitmod.KitError, match="no cell sg13g2_nosuchcell"):
        kitmod.read_header(kit["lib"], ["sg13g2_nosuchcell"])


# KIT TABLES FOR RUN WINDOWS
def test_kit_tables_of_the_shipped_inverter(kit, header):
    from etalonlib.liberty import parse_file, table_arrays
    from etalonlib.liberty.timing import TABLES

    cell = header["cells"]["sg13g2_inv_2"]
    index = cell["indices"]["A->Y"]
    timing = parse_file(kit["lib"]).find("cell(sg13g2_inv_2)/pin(Y)/timing")
    for edge, names in TABLES.items():
        found = kitmod.kit_table(header, "sg13g2_inv_2", "A->Y", edge)
        assert found["slews"].tolist() == index["slews"] and found["loads"].tolist() == index["loads"]
        for quantity, name in zip(("delay", "transition"), names):
            table = np.array(cell["tables"]["A->Y"][edge][quantity])
            assert table.shape == (7, 7)
            assert np.all(table[-1] > table[0])
            assert np.array_equal(found[quantity], table)
            assert table == pytest.approx(table_arrays(timing.group(name))[2] * 1e-9, rel=1e-12)
    assert 1e-12 < cell["tables"]["A->Y"]["fall"]["delay"][0][0] < 100e-12


SCALE = {"time": 1e-9, "capacitance": 1e-12}
SLEWS, LOADS = "0.01, 0.1", "0.001, 0.01"


def table_text(name, rows, slews=SLEWS, loads=LOADS):
    values = ", ".join('"' + ", ".join(str(value) for value in row) + '"' for row in rows)
    return f'{name} (delay_template) {{ index_1 ("{slews}"); index_2 ("{loads}"); values ({values}); }}\n'


def timing_text(when, rise=None, fall=None, **index):
    """A timing group of A->Y; rise and fall are (delay rows, transition rows), either may be None."""
    text = f'timing () {{ related_pin : "A"; when : "{when}";\n'
    for (delay_name, transition_name), pair in ((("cell_rise", "rise_transition"), rise),
                                                (("cell_fall", "fall_transition"), fall)):
        if pair is not None:
            for name, rows in zip((delay_name, transition_name), pair):
                if rows is not None:
                    text += table_text(name, rows, **index)
    return text + "}\n"


def read_demo(*timings):
    from etalonlib.liberty import parse_text

    library = parse_text('library (demo) {\ncell (demo) { area : 1;\npin (A) { direction : input; }\n'
                         'pin (B) { direction : input; }\n'
                         'pin (Y) { direction : output; function : "!(A)"; max_capacitance : 0.01;\n'
                         + "".join(timings) + "}\n}\n}\n")
    return kitmod.read_cell(library.group("cell", "demo"), SCALE)


# Each group is the larger at some entries; all four corners of every table differ.
FIRST = timing_text("B", rise=([[0.010, 0.040], [0.030, 0.080]], [[0.020, 0.050], [0.060, 0.120]]),
                    fall=([[0.015, 0.045], [0.035, 0.070]], [[0.012, 0.044], [0.058, 0.100]]))
SECOND = timing_text("!B", rise=([[0.020, 0.035], [0.025, 0.090]], [[0.015, 0.070], [0.050, 0.130]]),
                     fall=([[0.011, 0.055], [0.040, 0.065]], [[0.016, 0.040], [0.052, 0.110]]))
LARGEST = {"rise": {"delay": [[0.020, 0.040], [0.030, 0.090]],
                    "transition": [[0.020, 0.070], [0.060, 0.130]]},
           "fall": {"delay": [[0.015, 0.055], [0.040, 0.070]],
                    "transition": [[0.016, 0.044], [0.058, 0.110]]}}


def test_kit_tables_keep_the_largest_over_state_groups():
    for order in ((FIRST, SECOND), (SECOND, FIRST)):
        cell = read_demo(*order)
        assert cell["indices"]["A->Y"] == {"slews": pytest.approx([1e-11, 1e-10], rel=1e-12),
                                           "loads": pytest.approx([1e-15, 1e-14], rel=1e-12)}
        for edge, quantities in LARGEST.items():
            for quantity, rows in quantities.items():
                assert np.array(cell["tables"]["A->Y"][edge][quantity]) == pytest.approx(
                    np.array(rows) * 1e-9, rel=1e-12), (order[0][:30], edge, quantity)
    alone = read_demo(FIRST)["tables"]["A->Y"]["rise"]["delay"]
    assert np.array(alone) == pytest.approx(np.array([[1e-11, 4e-11], [3e-11, 8e-11]]), rel=1e-12)


ROWS = [[0.01, 0.04], [0.03, 0.08]]


@pytest.mark.parametrize("timing, message", [
    (timing_text("B", rise=(ROWS, None)), "cell_rise without rise_transition"),
    (timing_text("B", rise=(None, ROWS), fall=(ROWS, ROWS)), "rise_transition without cell_rise"),
    (timing_text("B", rise=(ROWS, ROWS), fall=(None, ROWS)), "fall_transition without cell_fall"),
    (timing_text("B", fall=(ROWS, None)), "cell_fall without fall_transition"),
    (timing_text("B", rise=(None, ROWS)), "rise_transition without cell_rise"),
])
def test_kit_table_without_its_pair_fails(timing, message):
    with pytest.raises(kitmod.KitError, match=f"demo A->Y: a kit timing group has {message}"):
        read_demo(timing)


@pytest.mark.parametrize("timings", [
    (FIRST, timing_text("!B", rise=(ROWS, ROWS), slews="0.01, 0.2")),
    (FIRST, timing_text("!B", fall=(ROWS, ROWS), loads="0.001, 0.02")),
    (FIRST, timing_text("!B", rise=([[0.01, 0.04, 0.05], [0.03, 0.08, 0.09]],) * 2,
                        loads="0.001, 0.01, 0.1")),
    ('timing () { related_pin : "A";\n' + table_text("cell_rise", ROWS)
     + table_text("rise_transition", ROWS, slews="0.01, 0.2") + "}\n",),
])
def test_kit_table_off_the_arc_index_fails(timings):
    with pytest.raises(kitmod.KitError, match="demo A->Y: kit .* table is not on the arc's index"):
        read_demo(*timings)


def test_missing_kit_tables_give_none():
    cell = read_demo(timing_text("B", rise=(ROWS, ROWS)))
    assert "fall" not in cell["tables"]["A->Y"]
    header = {"cells": {"demo": cell}}
    assert kitmod.kit_table(header, "demo", "A->Y", "rise")["delay"] == pytest.approx(np.array(ROWS) * 1e-9)
    assert kitmod.kit_table(header, "demo", "A->Y", "fall") is None
    assert kitmod.kit_table(header, "demo", "B->Y", "rise") is None


SMALL_HEADER = {"cells": {"demo": {
    "indices": {"A->Y": {"slews": [1e-11, 1e-10], "loads": [1e-15, 1e-14]}},
    "tables": {"A->Y": {"rise": {"delay": [[1e-11, 4e-11], [3e-11, 8e-11]],
                                 "transition": [[2e-11, 5e-11], [6e-11, 12e-11]]}}}}}}


def set_entry(quantity, row, column, value):
    def edit(cell):
        cell["tables"]["A->Y"]["rise"][quantity][row][column] = value
    return edit


@pytest.mark.parametrize("edit, message", [
    (lambda cell: cell.pop("tables"), "holds no kit tables for demo"),
    (lambda cell: cell["tables"]["A->Y"]["rise"]["delay"].pop(), r"delay table .* garbled: shape \(1, 2\)"),
    (lambda cell: cell["tables"]["A->Y"]["rise"]["transition"][1].pop(),
     "kit table of demo A->Y rise is garbled"),
    (set_entry("delay", 0, 1, float("nan")), "delay table .* not finite"),
    (set_entry("transition", 1, 0, float("inf")), "transition table .* not finite"),
    (set_entry("delay", 1, 1, "slow"), "kit table of demo A->Y rise is garbled"),
    (set_entry("delay", 1, 1, "8e-11"), "kit table of demo A->Y rise is garbled"),
    (set_entry("delay", 0, 0, True), "kit table of demo A->Y rise is garbled"),
    (set_entry("transition", 0, 0, 0.0), "transition table of demo A->Y rise holds a value that is not"),
    (set_entry("transition", 1, 1, -1e-11), "transition table of demo A->Y rise holds a value that is not"),
])
def test_garbled_kit_table_fails(edit, message):
    assert kitmod.kit_table(SMALL_HEADER, "demo", "A->Y", "rise")["transition"][1][1] == 12e-11
    header = copy.deepcopy(SMALL_HEADER)
    edit(header["cells"]["demo"])
    with pytest.raises(kitmod.KitError, match=message):
        kitmod.kit_table(header, "demo", "A->Y", "rise")
