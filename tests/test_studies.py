import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from etalonlib.liberty import LibertyError
from etalonlib.liberty.timing import library_tables
from etalonlib.measure.nldm import window_name


def study(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "studies" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


library_change = study("library_change")
SLEWS, LOADS = np.array([1e-11, 1e-10]), np.array([1e-15, 1e-14])
OLD = np.array([[10e-12, 20e-12], [30e-12, 40e-12]])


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


# SETTLING STUDY
settling = study("settling")
TITLE = "* etalonlib delay sg13g2_inv_2 A to Y nostate input rise slew 5.000000e-11\n"


def run_folders(runs, names):
    for name in names:
        folder = runs / name
        folder.mkdir(parents=True)
        (folder / "deck.sp").write_text(TITLE)


def test_settling_study_takes_the_last_window_of_each_deck(tmp_path):
    runs = tmp_path / "runs"
    measure = runs / "sg13g2_inv_2" / "measure"
    run_folders(measure, [window_name("first", attempt) for attempt in (1, 2, 3)] + ["alone"])
    run_folders(runs / "unseen" / "sg13g2_inv_2", [window_name("first", attempt) for attempt in (1, 2)])
    found = [(kind, folder.relative_to(runs)) for kind, folder, _ in settling.deck_runs(tmp_path)]
    assert [(kind, str(folder)) for kind, folder in found] == [
        ("measure", "sg13g2_inv_2/measure/alone"),
        ("measure", "sg13g2_inv_2/measure/first_window3"),
        ("unseen", "unseen/sg13g2_inv_2/first_window2")]


@pytest.mark.parametrize("order", [1, -1])
def test_settling_study_picks_the_greatest_window_in_either_order(tmp_path, order):
    paths = [tmp_path / window_name("first", attempt) / "deck.sp" for attempt in (1, 3, 2)][::order]
    assert settling.last_windows(paths) == [tmp_path / "first_window3" / "deck.sp"]
