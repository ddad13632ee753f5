import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from etalonlib.liberty import LibertyError
from etalonlib.liberty.timing import library_tables
from etalonlib.measure.nldm import T_START, Thresholds
from etalonlib.measure.window import plan_run
from etalonlib.spice import Deck, SpiceError


def study(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


library_change = study("library_change")
SLEWS, LOADS = np.array([1e-11, 1e-10]), np.array([1e-15, 1e-14])
OLD = np.array([[10e-12, 20e-12], [30e-12, 40e-12]])
DECK = (ROOT / "tests" / "cases" / "settling" / "delay_deck.sp").read_text()


def tables(values, slews=SLEWS):
    return {("c/Y/A", "cell_rise"): (slews, LOADS, np.array(values))}


# MOVED ENTRIES
def test_entries_just_past_the_share_move_either_way():
    new = OLD * np.array([[1.0021, 0.9979], [1.0019, 0.9981]])
    moved = library_change.moved_entries(tables(OLD), tables(new))
    assert [(entry["slew"], entry["load"]) for entry in moved] == [(1e-11, 1e-15), (1e-11, 1e-14)]
    assert [entry["change"] for entry in moved] == pytest.approx([0.0021, -0.0021])
    assert moved[0]["old"] == 10e-12 and moved[0]["new"] == pytest.approx(10.021e-12)


def test_moved_entries_are_symmetric_in_the_two_builds():
    new = OLD * 1.01
    forward = library_change.moved_entries(tables(OLD), tables(new))
    backward = library_change.moved_entries(tables(new), tables(OLD))
    assert len(forward) == len(backward) == 4
    assert all(entry["change"] > 0 for entry in forward) and all(entry["change"] < 0 for entry in backward)


def test_libraries_with_other_tables_or_indices_fail():
    with pytest.raises(ValueError, match="different tables"):
        library_change.moved_entries(tables(OLD), {("c/Y/B", "cell_rise"): tables(OLD)[("c/Y/A", "cell_rise")]})
    with pytest.raises(ValueError, match="index it differently"):
        library_change.moved_entries(tables(OLD), tables(OLD, slews=SLEWS * 2))


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text("library (x) {\n  time_unit : \"1ns\" ;\n")
    with pytest.raises(LibertyError, match="garbled.lib"):
        library_tables(path)


# STEPS BY PHASE
step_by_phase = study("step_by_phase")


def step_row(slew, delay, transition):
    return {"edge": "rise", "slew": slew, ("phase", "delay"): delay, ("phase", "transition"): transition}


def test_step_changes_take_the_largest_change_over_the_loads():
    fixed = [{"delay": 10e-12, "transition": 20e-12}, {"delay": 30e-12, "transition": 40e-12}]
    phase = [{"delay": 10.03e-12, "transition": 19.9e-12}, {"delay": 29.99e-12, "transition": 40.15e-12}]
    ramp = [{"delay": 10e-12, "transition": 20.5e-12}, {"delay": 30.2e-12, "transition": 40e-12}]
    changes = step_by_phase.largest_changes({"phase": phase, "ramp": ramp, "fixed": fixed})
    assert changes[("phase", "delay")] == pytest.approx(0.03e-12)
    assert changes[("phase", "transition")] == pytest.approx(0.15e-12)
    assert changes[("ramp", "delay")] == pytest.approx(0.2e-12)
    assert changes[("ramp", "transition")] == pytest.approx(0.5e-12)


def test_step_changes_of_unequal_load_counts_fail():
    value = {"delay": 1e-12, "transition": 1e-12}
    with pytest.raises(ValueError):
        step_by_phase.largest_changes({"phase": [value], "ramp": [value], "fixed": [value, value]})


@pytest.mark.parametrize("order", [1, -1])
def test_step_worst_row_is_the_greatest_in_either_order(order):
    rows = [step_row(1e-11, 0.01e-12, 0.15e-12), step_row(2e-11, 0.04e-12, 0.05e-12)][::order]
    worst = step_by_phase.worst_rows(rows)
    assert worst["delay"]["slew"] == 2e-11 and worst["transition"]["slew"] == 1e-11


@pytest.mark.parametrize("delay, transition, within", [
    (0.05e-12, 0.2e-12, True),
    (0.0501e-12, 0.2e-12, False),
    (0.05e-12, 0.2001e-12, False)])
def test_step_bound_holds_at_the_bound_and_not_just_past_it(delay, transition, within):
    worst = step_by_phase.worst_rows([step_row(1e-11, delay, transition)])
    assert step_by_phase.within_bound(worst) is within


def test_fixed_step_deck_sets_the_breakpoint_spacing_once():
    deck = step_by_phase.fixed_step_deck(Deck(name="fixed", text=DECK, expect=[]))
    assert ".option num_threads=1 minbreak=1e-17\n" in deck.text
    assert deck.text.replace(" minbreak=1e-17", "") == DECK


def test_fixed_step_deck_without_its_option_line_fails():
    with pytest.raises(SpiceError, match="fixed: no single '.option num_threads=1' line"):
        step_by_phase.fixed_step_deck(Deck(name="fixed", text=DECK.replace(".option num_threads=1\n", ""),
                                           expect=[]))


# SETTLING STUDY
settling = study("settling")
CELL = "sg13g2_inv_2"


def run_folders(base, names, text=DECK):
    for name in names:
        folder = base / name
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(text)


def build_with(tmp_path, measure, unseen):
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / "cells.txt").write_text(CELL + "\n")
    run_folders(tmp_path / "runs" / CELL / "measure", measure)
    run_folders(tmp_path / "runs" / "unseen" / CELL, unseen)
    return tmp_path


def study_thresholds():
    return Thresholds(vdd=1.2, input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                      lower_rise=0.2, upper_rise=0.8, lower_fall=0.2, upper_fall=0.8, derate=1.0)


def test_settling_study_finds_the_last_window_of_a_repeated_deck(tmp_path):
    build = build_with(tmp_path, ["first", "first_window2", "first_window3", "alone", "pincap"],
                       ["point", "point_window2"])
    found = [(kind, str(folder.relative_to(build / "runs")))
             for _, kind, folder in settling.deck_folders(build, settling.build_cells(build))]
    assert found == [("measure", f"{CELL}/measure/alone"), ("measure", f"{CELL}/measure/first_window3"),
                     ("unseen", f"unseen/{CELL}/point_window2")]


@pytest.mark.parametrize("order", [1, -1])
def test_settling_study_takes_the_greatest_window_in_either_order(tmp_path, order):
    folders = [tmp_path / name for name in ("first", "first_window3", "first_window2")][::order]
    assert settling.last_windows(folders) == [tmp_path / "first_window3"]


def test_settling_study_fails_on_a_cell_without_unseen_decks(tmp_path):
    build = build_with(tmp_path, ["first"], [])
    with pytest.raises(SpiceError, match=f"unseen/{CELL}: no delay deck"):
        settling.deck_folders(build, [CELL])


def test_settling_study_fails_without_a_cell_list(tmp_path):
    with pytest.raises(SpiceError, match="cells.txt"):
        settling.build_cells(tmp_path)


@pytest.mark.parametrize("line, missing", [
    ("* etalonlib delay", "title line"),
    ("when v(o_0)=", "output edge"),
    (".tran ", ".tran line"),
    ("cload_", "load"),
    (".option", "single .option line")])
def test_settling_study_fails_on_a_garbled_deck_naming_its_folder(tmp_path, line, missing):
    garbled = "\n".join(text for text in DECK.splitlines() if line not in text) + "\n"
    run_folders(tmp_path, ["garbled"], garbled)
    with pytest.raises(SpiceError, match=f"garbled: not a delay deck the study can read, no {missing}"):
        settling.read_deck(tmp_path / "garbled", CELL)


def test_settling_study_fails_on_a_slew_that_is_not_a_number(tmp_path):
    run_folders(tmp_path, ["garbled"], DECK.replace("slew 5.000000e-11", "slew 5.0e-11ps"))
    with pytest.raises(SpiceError, match="garbled: slew '5.0e-11ps' is not a number"):
        settling.read_deck(tmp_path / "garbled", CELL)


def test_settling_study_fails_on_a_folder_without_a_deck(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(SpiceError, match="empty: no deck.sp"):
        settling.read_deck(tmp_path / "empty", CELL)


def test_settling_study_fails_on_a_deck_of_another_cell(tmp_path):
    run_folders(tmp_path, ["other"])
    with pytest.raises(SpiceError, match="other: the deck is of sg13g2_inv_2, the folder of sg13g2_buf_8"):
        settling.read_deck(tmp_path / "other", "sg13g2_buf_8")


def test_settling_deck_doubles_the_window_and_measures_the_last_band_crossing(tmp_path):
    run_folders(tmp_path, ["deck"])
    deck = settling.read_deck(tmp_path / "deck", CELL)
    assert (deck["edge"], deck["input_edge"], deck["slew"]) == ("rise", "fall", 50e-12)
    assert deck["loads"] == [1e-15, 1e-13]
    study_deck = settling.settle_deck("study", deck, study_thresholds())
    assert ".option num_threads=1 minbreak=2.08333e-16\n" in study_deck.text
    assert ("vend_break end_break 0 pwl(0 0 2.019624e-08 0)\n"
            ".tran 1e-12 2.020666e-08 0 4.166667e-12") in study_deck.text
    assert ".meas tran vend_1 find v(o_1) at=2.020566e-08" in study_deck.text
    assert ".meas tran settle_1 when v(o_1)=1.1988 cross=last\n.end\n" in study_deck.text
    assert study_deck.meta["rail"] == 1.2


WINDOW_TABLE = {"slews": np.array([20e-12, 200e-12]), "loads": np.array([1e-15, 100e-15]),
                "delay": np.array([[10e-12, 200e-12], [40e-12, 260e-12]]),
                "transition": np.array([[8e-12, 350e-12], [60e-12, 380e-12]])}
RAMP = 100e-12 / 0.6


def figures_for(settle, vend=1.2):
    meta = {"slew": 100e-12, "loads": [70e-15], "input_edge": "rise", "ramp": RAMP, "rail": 1.2}
    return settling.output_figures(meta, {"settle_0": settle, "vend_0": vend}, study_thresholds(),
                                   WINDOW_TABLE, "folder")


def test_settling_just_past_the_window_is_late_and_at_it_is_not():
    window = plan_run(T_START, RAMP, T_START + RAMP / 2, 100e-12, [70e-15], WINDOW_TABLE).t_stop
    assert figures_for(window)[0]["late"] is False
    assert figures_for(window * 1.0001)[0]["late"] is True


def test_settling_study_fails_on_an_output_just_outside_the_band_at_its_end():
    assert figures_for(1e-9, vend=1.2 - 0.00119)[0]["after"] == pytest.approx(1e-9 - T_START - RAMP)
    with pytest.raises(SpiceError, match="folder: output 0 is not within 0.1 %"):
        figures_for(1e-9, vend=1.2 - 0.00121)


@pytest.mark.parametrize("order", [1, -1])
def test_settling_summary_takes_the_greatest_and_least_in_either_order(order):
    decks = [(CELL, "measure", "slow_need", [{"load": 1e-15, "need": 9.0, "after": 1e-9, "window": 1.5e-9,
                                              "late": False, "fallback": False}]),
             (CELL, "measure", "slow_after", [{"load": 2e-15, "need": 3.0, "after": 3e-9, "window": 2e-9,
                                               "late": True, "fallback": False}]),
             (CELL, "measure", "late", [{"load": 3e-15, "need": 2.0, "after": 2e-9, "window": 1.8e-9,
                                          "late": True, "fallback": False}])][::order]
    rows, late = settling.summary(decks)
    row = rows[(CELL, "measure")]
    assert row["need"] == (9.0, "slow_need load 1 fF") and row["after"] == (3e-9, "slow_after load 2 fF")
    assert row["closest"][0] == pytest.approx(1e-9) and row["closest"][1] == "slow_after load 2 fF"
    assert (row["decks"], row["outputs"], row["late"]) == (3, 3, 2)
    assert sorted(entry[2] for entry in late) == ["late", "slow_after"]
