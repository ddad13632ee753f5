import importlib.util

import numpy as np
import pytest

from conftest import ROOT
from etalonlib.liberty import LibertyError
from etalonlib.liberty.timing import library_tables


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
