import json
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from conftest import CELLS
from etalonlib.kit import KitError
from etalonlib.measure.cell import load_grid
from etalonlib.measure.grid import BOUND, refine, seed_loads

PS = 1e-12
FF = 1e-15
GRIDS = Path(__file__).resolve().parent.parent / "grids" / "typ"

# sg13g2_inv_2 A to Y fall at 329 ps input slew
INV_LOADS = np.array([1.0, 3.86, 6.72, 12.45, 23.9, 46.8]) * FF
INV_DELAYS = np.array([52.1, 71.3, 86.2, 109.8, 144.5, 192.9]) * PS


def inv_simulator():
    curve = PchipInterpolator(np.log(INV_LOADS), INV_DELAYS)
    calls = []

    def simulate(slews, loads):
        calls.append((list(slews), list(loads)))
        row = curve(np.log(loads))
        return {"cell_fall": np.tile(row, (len(slews), 1))}

    simulate.calls = calls
    return simulate


def bump(center, height):
    """Triangle of unit half-width, so linear interpolation across it misses by height."""
    return lambda x: height * np.maximum(0.0, 1.0 - np.abs(x - center))


def load_simulator(delay):
    def simulate(slews, loads):
        row = delay(np.asarray(loads) / FF)
        return {"cell_rise": np.tile(row, (len(slews), 1))}
    return simulate


# SEED AND BOUND

def test_seed_loads():
    loads = seed_loads([46.8 * FF, 1 * FF, 12.45 * FF])
    assert len(loads) == 5
    assert loads == sorted(loads)
    assert loads[1] == pytest.approx(1.70998 * FF, rel=1e-5)
    assert loads[2] == pytest.approx(2.92402 * FF, rel=1e-5)
    with pytest.raises(ValueError):
        seed_loads([])
    with pytest.raises(ValueError):
        seed_loads([0.0, 1 * FF])


# SG13G2_INV_2 CASE

def test_inv2_successive_midpoints():
    result = refine([329 * PS], [1 * FF, 46.8 * FF], inv_simulator(), max_added=20)

    accepted = [(entry["midpoint"], entry["relative"])
                for round_log in result.log for entry in round_log["tried"] if entry["accepted"]]
    expected = [(23.9, -15.2), (12.45, -10.5), (6.725, -6.1), (3.8625, -3.0)]
    assert len(accepted) == len(expected)
    for (midpoint, relative), (load, percent) in zip(accepted, expected):
        assert midpoint == pytest.approx(load * FF)
        assert abs(100 * relative - percent) <= 0.1

    # Half the bound holds at every midpoint that was left out
    assert result.converged
    assert result.open_miss is None
    for round_log in result.log:
        for entry in round_log["tried"]:
            if not entry["accepted"]:
                assert entry["ratio"] <= 1
    last = result.log[-1]["tried"]
    assert last and not any(entry["accepted"] for entry in last)
    assert result.added == {"slew": 0, "load": 4}
    assert result.slews == [329 * PS]


def test_inv2_cap():
    full = refine([329 * PS], [1 * FF, 46.8 * FF], inv_simulator(), max_added=20)
    needed = full.added["load"]
    assert needed == 4

    short = refine([329 * PS], [1 * FF, 46.8 * FF], inv_simulator(), max_added=needed - 1)
    assert not short.converged
    assert short.added["load"] == needed - 1
    assert short.open_miss["axis"] == "load"
    assert short.open_miss["midpoint"] == pytest.approx(3.8625 * FF)
    assert abs(short.open_miss["relative"]) > 0.025
    assert short.rounds == full.rounds - 1

    enough = refine([329 * PS], [1 * FF, 46.8 * FF], inv_simulator(), max_added=needed)
    assert enough.converged
    assert enough.loads == full.loads

    json.dumps(short.record())


def test_simulator_sees_midpoints():
    simulate = inv_simulator()
    refine([329 * PS], [1 * FF, 46.8 * FF], simulate)
    assert simulate.calls[0] == ([329 * PS], [1 * FF, 23.9 * FF, 46.8 * FF])


# JUST PAST THE BOUND

@pytest.mark.parametrize("base, peak, added", [
    (97.4, 100.0, 1),   # 2.6 %
    (97.6, 100.0, 0),   # 2.4 %
    (8.9, 10.0, 1),     # 1.1 ps
    (9.1, 10.0, 0),     # 0.9 ps
])
def test_just_past_the_bound(base, peak, added):
    delay = lambda x: (base + bump(2.0, peak - base)(x)) * PS
    result = refine([100 * PS], [1 * FF, 3 * FF], load_simulator(delay))
    assert result.added["load"] == added
    assert result.converged


# TWO AXES

def test_only_a_slew_midpoint_misses():
    def simulate(slews, loads):
        s = np.asarray(slews)[:, None] / PS
        c = np.asarray(loads)[None, :] / FF
        delay = 20 + 0.2 * s + 0.5 * np.maximum(0.0, s - 150) + 3 * c
        transition = 10 + 0.1 * s + 2 * c
        return {"cell_fall": delay * PS, "fall_transition": transition * PS}

    result = refine([10 * PS, 100 * PS, 200 * PS], [1 * FF, 2 * FF, 4 * FF], simulate)
    assert result.converged
    assert result.added == {"slew": 1, "load": 0}
    assert result.slews == pytest.approx([10 * PS, 100 * PS, 150 * PS, 200 * PS])
    missed = [entry for entry in result.log[0]["tried"] if entry["accepted"]]
    assert [(entry["axis"], entry["table"]) for entry in missed] == [("slew", "cell_fall")]
    assert result.rounds == 2


def test_single_point_axes():
    simulate = load_simulator(lambda x: (50 + 2 * x) * PS)
    result = refine([100 * PS], [2 * FF], simulate)
    assert result.converged and result.rounds == 0


# CAP PICKS THE WORST

@pytest.mark.parametrize("first, second, kept", [(10.0, 5.0, 2.0), (5.0, 10.0, 4.0)])
def test_cap_keeps_worst(first, second, kept):
    delay = lambda x: (100 + bump(2.0, first)(x) + bump(4.0, second)(x)) * PS
    result = refine([100 * PS], [1 * FF, 3 * FF, 5 * FF], load_simulator(delay), max_added=1)
    assert not result.converged
    assert result.added["load"] == 1
    assert kept * FF in result.loads
    left = 6.0 - kept
    assert result.open_miss["midpoint"] == pytest.approx(left * FF)
    assert result.open_miss["relative"] == pytest.approx(-5.0 / 105.0)


def test_bad_simulation_is_an_error():
    with pytest.raises(ValueError, match="shape"):
        refine([100 * PS], [1 * FF, 3 * FF], lambda slews, loads: {"cell_rise": np.zeros((1, 2))})
    with pytest.raises(ValueError, match="finite"):
        refine([100 * PS], [1 * FF, 3 * FF], lambda slews, loads: {"cell_rise": np.full((1, 3), np.nan)})
    with pytest.raises(ValueError, match="no tables"):
        refine([100 * PS], [1 * FF, 3 * FF], lambda slews, loads: {})


# COMMITTED GRID AND ITS BOUND

def write_grid(tmp_path, bound):
    grid = {"cell": "sg13g2_inv_2", "arcs": {"A->Y": {"slews": [1e-11], "loads": [1e-15]}}}
    if bound is not None:
        grid["bound"] = bound
    path = tmp_path / "sg13g2_inv_2.json"
    path.write_text(json.dumps(grid))
    return path


def test_method_bound_loads(tmp_path):
    grid = load_grid(write_grid(tmp_path, {"rel": 0.025, "abs_s": 1e-12, "max_added": 6,
                                          "checks": "edge midpoints and cell centres"}),
                     "sg13g2_inv_2")
    assert grid["bound"] == BOUND


@pytest.mark.parametrize("cell", CELLS)
def test_committed_grids_carry_the_method_bound(cell):
    assert load_grid(GRIDS / f"{cell}.json", cell)["bound"] == BOUND


@pytest.mark.parametrize("name, value", [
    ("rel", 0.0251), ("rel", 0.0249), ("rel", 0.05),
    ("abs_s", 1.01e-12), ("abs_s", 0.99e-12), ("abs_s", 2e-12),
    ("max_added", 7), ("max_added", 5), ("max_added", True), ("checks", "edge midpoints"),
])
def test_other_bound_is_refused(tmp_path, name, value):
    bound = dict(BOUND, **{name: value})
    with pytest.raises(KitError, match=f"refined with {name}"):
        load_grid(write_grid(tmp_path, bound), "sg13g2_inv_2")


def test_grid_without_its_bound_is_refused(tmp_path):
    with pytest.raises(KitError, match="records no refinement bound"):
        load_grid(write_grid(tmp_path, None), "sg13g2_inv_2")
    with pytest.raises(KitError, match="records no max_added"):
        load_grid(write_grid(tmp_path, {"rel": 0.025, "abs_s": 1e-12}), "sg13g2_inv_2")


def test_grid_of_another_cell_or_garbled_is_refused(tmp_path):
    with pytest.raises(KitError, match="not a grid of sg13g2_buf_8"):
        load_grid(write_grid(tmp_path, dict(BOUND)), "sg13g2_buf_8")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "sg13g2_inv_2", "arcs": {')
    with pytest.raises(ValueError, match="garbled grid"):
        load_grid(garbled, "sg13g2_inv_2")


# GRID CELL CENTRES

def diamond_simulator(height, slew_reach, load_reach):
    """A peak at the centre of the cell 100..300 ps by 1..3 fF that no edge midpoint sees."""
    def simulate(slews, loads):
        s = (np.asarray(slews)[:, None] / PS - 200) / 100
        c = (np.asarray(loads)[None, :] / FF - 2)
        peak = height * np.maximum(0.0, 1 - np.abs(s) / slew_reach - np.abs(c) / load_reach)
        return {"cell_rise": (100 + peak) * PS}
    return simulate


@pytest.mark.parametrize("slew_reach, load_reach, axis", [(1.0, 1.0, "slew"), (2.0, 1.0, "load"),
                                                          (1.0, 2.0, "slew")])
def test_centre_miss_splits_the_axis_whose_line_misses_more(slew_reach, load_reach, axis):
    result = refine([100 * PS, 300 * PS], [1 * FF, 3 * FF], diamond_simulator(4.0, slew_reach, load_reach))
    assert result.converged
    first = result.log[0]["tried"]
    assert all(not entry["miss"] for entry in first if entry["check"] == "edge")
    centre = [entry for entry in first if entry["check"] == "centre"]
    assert len(centre) == 1 and centre[0]["miss"] and centre[0]["accepted"]
    assert centre[0]["axis"] == axis
    assert centre[0]["seconds"] == pytest.approx(-4 * PS)
    other = "load" if axis == "slew" else "slew"
    assert result.added == {axis: 1, other: 0}


@pytest.mark.parametrize("height, added", [(2.6, 1), (2.4, 0)])
def test_centre_just_past_the_bound(height, added):
    result = refine([100 * PS, 300 * PS], [1 * FF, 3 * FF], diamond_simulator(height, 1.0, 1.0))
    assert result.added["slew"] == added and result.added["load"] == 0


def test_new_interval_centres_are_checked_across_every_interval():
    # The slew kink adds 150 ps; the load peak sits in the cell 100..150 ps by 3..5 fF, whose
    # centre is only simulated once the new interval exists.
    def simulate(slews, loads):
        s = np.asarray(slews)[:, None] / PS
        c = np.asarray(loads)[None, :] / FF
        kink = 0.5 * np.maximum(0.0, s - 150)
        peak = 4.0 * np.maximum(0.0, 1 - np.abs(s - 125) / 25 - np.abs(c - 4))
        return {"cell_rise": (100 + 0.2 * s + kink + 3 * c + peak) * PS}

    result = refine([100 * PS, 200 * PS], [1 * FF, 3 * FF, 5 * FF], simulate)
    assert result.converged
    later = [entry for round_log in result.log[1:] for entry in round_log["tried"]
             if entry["check"] == "centre" and entry["accepted"]]
    assert [entry["cell"] for entry in later] == [[[100 * PS, 150 * PS], [3 * FF, 5 * FF]]]
    assert 125 * PS in result.slews or 4 * FF in result.loads


def test_committed_log_keeps_misses_and_the_worst_pass():
    result = refine([100 * PS, 300 * PS], [1 * FF, 3 * FF], diamond_simulator(4.0, 1.0, 1.0))
    log = result.record()["log"]
    assert [entry["round"] for entry in log] == [1, 2]
    assert log[0]["checks"] == {"edge": 2, "centre": 1}
    assert [miss["check"] for miss in log[0]["misses"]] == ["centre"]
    assert log[0]["worst_pass"]["check"] == "edge"
    assert log[1]["misses"] == [] and log[1]["worst_pass"]["ratio"] <= 1
    json.dumps(log)

