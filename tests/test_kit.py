import copy
import subprocess
import sys

import numpy as np
import pytest

from etalonlib import kit as kitmod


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
