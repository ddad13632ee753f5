import math
from pathlib import Path

import numpy as np
import pytest

from etalonlib.interp import OutOfIndex
from etalonlib.unseen import (compare, default_group_points, draw_heldout, load_points, report_markdown,
                              unchecked_groups)

CASES = Path(__file__).parent / "cases" / "unseen"
PS = 1e-12
FF = 1e-15

SLEWS = list(np.geomspace(18.6 * PS, 2507 * PS, 7))
LOADS = list(np.geomspace(1 * FF, 150 * FF, 9))


def plane_tables(groups):
    """Every table is 20 ps + 0.1 * slew + 3 ps/fF * load, exact under bilinear lookup."""
    slews = [10 * PS, 100 * PS, 1000 * PS, 2500 * PS]
    loads = [1 * FF, 10 * FF, 100 * FF]
    values = [[20 * PS + 0.1 * s + 3 * PS * (c / FF) for c in loads] for s in slews]
    tables = {(group, name): (slews, loads, values) for group in groups
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return lambda group, table: tables[(group, table)]


def flat_tables(value):
    table = ([10 * PS, 1000 * PS], [1 * FF, 100 * FF], [[value, value], [value, value]])
    return lambda group, name: table


def point(spice, group="sg13g2_inv_2/Y/A", table="cell_fall", slew=50 * PS, load=5 * FF):
    return {"group": group, "table": table, "slew": slew, "load": load, "spice": spice}


# HELD-OUT POINTS

def place(axis, x):
    """Interval number and log fraction of x, or None for an index value."""
    if x in axis:
        return None
    for k in range(len(axis) - 1):
        if axis[k] < x < axis[k + 1]:
            return k, math.log(x / axis[k]) / math.log(axis[k + 1] / axis[k])
    raise AssertionError(f"{x} lies outside the index")


def test_heldout_kinds():
    points = draw_heldout(SLEWS, LOADS, "sg13g2_inv_2/Y/A/fall")
    assert [p["kind"] for p in points] == [
        "corner_first_first", "corner_first_last", "corner_last_first", "corner_last_last",
        "slew_only", "load_only", "anywhere", "anywhere"]

    for p in points[:4]:
        _, slew_end, load_end = p["kind"].split("_")
        for axis, value, end in ((SLEWS, p["slew"], slew_end), (LOADS, p["load"], load_end)):
            interval, fraction = place(axis, value)
            assert interval == (0 if end == "first" else len(axis) - 2)
            assert 0.1 <= fraction <= 0.9

    slew_only, load_only = points[4], points[5]
    assert place(SLEWS, slew_only["slew"]) is not None
    assert place(LOADS, slew_only["load"]) is None
    assert place(SLEWS, load_only["slew"]) is None
    assert place(LOADS, load_only["load"]) is not None

    for p in points[6:]:
        for axis, value in ((SLEWS, p["slew"]), (LOADS, p["load"])):
            _, fraction = place(axis, value)
            assert 0.1 <= fraction <= 0.9


def test_heldout_repeatable():
    key = "sg13g2_a21oi_1/Y/A1/fall"
    assert draw_heldout(SLEWS, LOADS, key) == draw_heldout(SLEWS, LOADS, key)
    assert draw_heldout(SLEWS, LOADS, key) != draw_heldout(SLEWS, LOADS, key + "x")
    assert draw_heldout(SLEWS, LOADS, key) != draw_heldout(SLEWS, LOADS, key, seed=1)


def test_heldout_needs_intervals():
    with pytest.raises(ValueError):
        draw_heldout([100 * PS], LOADS, "k")
    with pytest.raises(ValueError):
        draw_heldout(SLEWS, [2 * FF, 1 * FF], "k")


# BOUND

@pytest.mark.parametrize("spice, passed", [
    (100 * PS / 1.051, False),  # 5.1 %
    (100 * PS / 1.049, True),   # 4.9 %
    (7.9 * PS, False),          # 2.1 ps
    (8.1 * PS, True),           # 1.9 ps
])
def test_bound(spice, passed):
    value = 100 * PS if spice > 50 * PS else 10 * PS
    result = compare([point(spice)], flat_tables(value))["sg13g2_inv_2/Y/A"]
    assert result["passed"] is passed
    assert result["points"] == 1


def test_worst_of_both_orders():
    # a: 1.5 ps and 17.6 %, ratio 0.75; b: 4 ps and 4.2 %, ratio 0.83
    flat = {"cell_fall": flat_tables(10 * PS), "cell_rise": flat_tables(100 * PS)}
    lookup = lambda group, table: flat[table](group, table)
    a = point(8.5 * PS, table="cell_fall")
    b = point(96 * PS, table="cell_rise")

    for points in ([a, b], [b, a]):
        result = compare(points, lookup)["sg13g2_inv_2/Y/A"]
        assert result["worst"]["table"] == "cell_rise"
        assert result["worst"]["ratio"] == pytest.approx(4 / 4.8)
        assert result["worst_seconds"] == pytest.approx(4 * PS)
        assert result["worst_relative"] == pytest.approx(1.5 / 8.5)
        assert result["passed"]

    failing = point(90 * PS, table="cell_rise")
    for points in ([a, failing], [failing, a]):
        result = compare(points, lookup)["sg13g2_inv_2/Y/A"]
        assert result["worst"]["spice"] == 90 * PS
        assert not result["passed"]


def test_tie_keeps_first():
    lookup = flat_tables(100 * PS)
    first = point(97 * PS, slew=20 * PS)
    second = point(97 * PS, slew=30 * PS)
    assert compare([first, second], lookup)["sg13g2_inv_2/Y/A"]["worst"]["slew"] == 20 * PS


def test_groups_kept_apart():
    points = load_points(CASES / "points.json")
    results = compare(points, plane_tables(["sg13g2_inv_2/Y/A", "sg13g2_nand2_1/Y/B"]))
    assert list(results) == ["sg13g2_inv_2/Y/A", "sg13g2_nand2_1/Y/B"]
    assert results["sg13g2_inv_2/Y/A"]["points"] == 2
    assert all(result["passed"] for result in results.values())

    text = report_markdown(results, ["# Unseen points", "Corner typ."])
    assert text.startswith("# Unseen points\nCorner typ.\n\n| Group |")
    assert "| sg13g2_nand2_1/Y/B | 1 | +2.04 | +2.00 | 4.90 | yes |" in text


# BAD INPUT

def test_missing_file():
    with pytest.raises(ValueError, match="cannot read"):
        load_points(CASES / "absent.json")


def test_garbled_file():
    with pytest.raises(ValueError, match="garbled"):
        load_points(CASES / "garbled.json")


def test_point_missing_field():
    with pytest.raises(ValueError, match="point 1 lacks load"):
        load_points(CASES / "missing_field.json")


def test_point_outside_index():
    points = load_points(CASES / "outside.json")
    with pytest.raises(OutOfIndex, match="point 1"):
        compare(points, plane_tables(["sg13g2_inv_2/Y/A"]))


def test_empty_points():
    with pytest.raises(ValueError, match="no points"):
        compare([], flat_tables(100 * PS))


def test_missing_group_or_table():
    lookup = plane_tables(["sg13g2_inv_2/Y/A"])
    with pytest.raises(ValueError, match="no such table"):
        compare([point(30 * PS, group="sg13g2_nor2_1/Y/A")], lookup)
    with pytest.raises(ValueError, match="unknown table"):
        compare([point(30 * PS, table="cell_rize")], lookup)
    with pytest.raises(ValueError, match="no such table"):
        compare([point(30 * PS)], lambda group, table: {}[group])


@pytest.mark.parametrize("spice", [0.0, -5 * PS, math.nan, math.inf])
def test_bad_spice_value(spice):
    with pytest.raises(ValueError, match="spice value"):
        compare([point(spice)], flat_tables(100 * PS))


# DEFAULT GROUPS

TWO_STATES = {"arcs": [{"pin": "Y", "related_pin": "A",
                        "states": [{"side": {"B": 0}}, {"side": {"B": 1}}]}]}


def measured_point(side, edge, delay, transition, slew=50 * PS, load=5 * FF):
    tables = ("cell_rise", "rise_transition") if edge == "rise" else ("cell_fall", "fall_transition")
    return [{"group": f"sg13g2_xnor2_1/Y/A when {side}", "table": table, "slew": slew, "load": load,
             "kind": "anywhere", "spice": value, "arc": "A->Y", "side": side, "edge": edge}
            for table, value in zip(tables, (delay, transition))]


def both_edges(side, delay, transition):
    return measured_point(side, "rise", delay, transition) + measured_point(side, "fall", delay, transition)


def default_values(points, copied=0):
    return {(point["edge"], point["table"]): point["spice"]
            for point in default_group_points(points, TWO_STATES, "sg13g2_xnor2_1", {"A->Y": copied})}


@pytest.mark.parametrize("order", [0, 1])
def test_default_group_takes_the_runs_of_its_copied_state(order):
    # The copied state is the faster one here, so a pick of the slowest would show
    first = both_edges({"B": 0}, 56.3 * PS, 42.2 * PS)
    second = both_edges({"B": 1}, 72.7 * PS, 21.5 * PS)
    points = first + second if order == 0 else second + first
    values = default_values(points, copied=0)
    assert values[("rise", "cell_rise")] == 56.3 * PS
    assert values[("rise", "rise_transition")] == 42.2 * PS
    assert values[("fall", "cell_fall")] == 56.3 * PS
    assert values[("fall", "fall_transition")] == 42.2 * PS
    assert default_values(points, copied=1)[("rise", "rise_transition")] == 21.5 * PS


def test_default_group_points_are_keyed_without_when():
    points = default_group_points(both_edges({"B": 0}, 60 * PS, 30 * PS) + both_edges({"B": 1}, 50 * PS, 20 * PS),
                                  TWO_STATES, "sg13g2_xnor2_1", {"A->Y": 1})
    assert {point["group"] for point in points} == {"sg13g2_xnor2_1/Y/A"}
    assert {point["spice"] for point in points} == {50 * PS, 20 * PS}
    assert len(points) == 4


@pytest.mark.parametrize("copied", [{}, {"A->Y": 2}, {"A->Y": -1}, {"A->Y": True}, {"A->Y": "0"}])
def test_default_group_without_a_copied_state_of_the_arc_fails(copied):
    points = both_edges({"B": 0}, 60 * PS, 30 * PS) + both_edges({"B": 1}, 50 * PS, 20 * PS)
    with pytest.raises(ValueError, match="is not a state of the arc"):
        default_group_points(points, TWO_STATES, "sg13g2_xnor2_1", copied)


def test_default_group_copied_state_missing_an_edge_fails():
    points = both_edges({"B": 0}, 60 * PS, 30 * PS) + measured_point({"B": 1}, "rise", 50 * PS, 20 * PS)
    with pytest.raises(ValueError, match=r"no fall points measured for its copied state \{'B': 1\}"):
        default_group_points(points, TWO_STATES, "sg13g2_xnor2_1", {"A->Y": 1})


def test_default_group_copied_state_missing_a_table_fails():
    points = both_edges({"B": 0}, 60 * PS, 30 * PS) + both_edges({"B": 1}, 50 * PS, 20 * PS)
    points = [point for point in points if not (point["side"] == {"B": 1} and point["table"] == "rise_transition")]
    with pytest.raises(ValueError, match=r"copied state \{'B': 1\} has no rise_transition"):
        default_group_points(points, TWO_STATES, "sg13g2_xnor2_1", {"A->Y": 1})


def test_default_group_without_points_fails():
    with pytest.raises(ValueError, match="no rise points"):
        default_group_points([], TWO_STATES, "sg13g2_xnor2_1", {"A->Y": 0})


# GROUPS WITHOUT POINTS
@pytest.mark.parametrize("groups, unchecked", [
    ({"c/Y/A"}, []),
    ({"c/Y/A", "c/Y/B"}, ["c/Y/B"]),
    ({"c/Y/B", "c/Y/A", "c/Y/A when B"}, ["c/Y/A when B", "c/Y/B"]),
])
def test_unchecked_groups(groups, unchecked):
    results = compare([point(50 * PS, group="c/Y/A")], flat_tables(50 * PS))
    assert unchecked_groups(groups, results) == unchecked
