import math
import re

import numpy as np
import pytest

from etalonlib.measure import window
from etalonlib.measure.nldm import T_START, Thresholds, delay_deck, run_delay_points
from etalonlib.measure.window import (BREAK_SPACING, FALLBACK_WINDOW, FLOOR, MARGIN, PHASE_AFTER,
                                      TAIL_STEP, fine_step, kit_points, plan_run)

# A kit table whose four corners all differ, in seconds and farads
TABLE = {"slews": np.array([20e-12, 200e-12, 2000e-12]),
         "loads": np.array([1e-15, 10e-15, 100e-15]),
         "delay": np.array([[10e-12, 30e-12, 200e-12],
                            [40e-12, 70e-12, 260e-12],
                            [300e-12, 350e-12, 600e-12]]),
         "transition": np.array([[8e-12, 40e-12, 350e-12],
                                 [60e-12, 90e-12, 380e-12],
                                 [500e-12, 520e-12, 700e-12]])}


def thresholds():
    return Thresholds(vdd=1.2, input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                      lower_rise=0.2, upper_rise=0.8, lower_fall=0.2, upper_fall=0.8, derate=1.0)


def bilinear(table, slew, load, quantity):
    """Hand interpolation in the last interval of both axes."""
    u = (slew - 200e-12) / 1800e-12
    v = (load - 10e-15) / 90e-15
    values = table[quantity]
    return ((1 - u) * (1 - v) * values[1, 1] + u * (1 - v) * values[2, 1]
            + (1 - u) * v * values[1, 2] + u * v * values[2, 2])


# KIT POINTS AND WINDOW
def test_kit_points_off_the_grid_in_the_last_interval():
    slew, load = 1500e-12, 70e-15
    delay, transition = kit_points(TABLE, slew, [load])[0]
    assert delay == pytest.approx(bilinear(TABLE, slew, load, "delay"), rel=1e-12)
    assert transition == pytest.approx(bilinear(TABLE, slew, load, "transition"), rel=1e-12)


def test_window_ends_margin_transitions_after_the_latest_crossing():
    slew, loads, ramp = 1500e-12, [2e-15, 70e-15], 2500e-12
    t_input = T_START + ramp / 2
    plan = plan_run(T_START, ramp, t_input, slew, loads, TABLE)
    ends = [t_input + delay + MARGIN * transition for delay, transition in kit_points(TABLE, slew, loads)]
    assert plan.source == "kit"
    assert plan.t_stop == pytest.approx(max(ends), rel=1e-12)
    assert plan.t_max == TAIL_STEP


@pytest.mark.parametrize("loads", [[2e-15, 70e-15], [70e-15, 2e-15]])
def test_window_takes_the_latest_load_in_either_order(loads):
    plan = plan_run(T_START, 100e-12, T_START + 50e-12, 100e-12, loads, TABLE)
    delay, transition = kit_points(TABLE, 100e-12, [70e-15])[0]
    assert plan.t_stop == pytest.approx(T_START + 50e-12 + delay + MARGIN * transition, rel=1e-12)


@pytest.mark.parametrize("share, floor", [(0.99, True), (1.01, False)])
def test_window_ends_no_sooner_than_the_floor_after_the_ramp(share, floor):
    # The kit's crossing plus the margin lies just inside or just past the floor
    ramp, t_input = 5e-9, T_START + 2.5e-9
    delay, transition = kit_points(TABLE, 1000e-12, [1e-15])[0]
    scale = share * (T_START + ramp + FLOOR - t_input - delay) / (MARGIN * transition)
    table = dict(TABLE, transition=TABLE["transition"] * scale)
    plan = plan_run(T_START, ramp, t_input, 1000e-12, [1e-15], table)
    expected = T_START + ramp + FLOOR if floor else t_input + delay + MARGIN * transition * scale
    assert plan.t_stop == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("slew, load", [(10e-12, 5e-15), (3000e-12, 5e-15), (100e-12, 0.5e-15),
                                        (100e-12, 200e-15)])
def test_point_outside_the_kit_table_uses_the_fallback(slew, load):
    ramp = slew / 0.6
    plan = plan_run(T_START, ramp, T_START + ramp / 2, slew, [5e-15, load], TABLE)
    assert plan.source == "fallback"
    assert plan.t_stop == pytest.approx(T_START + ramp + FALLBACK_WINDOW)
    assert plan.t_max == fine_step(ramp)
    assert plan.breakpoints == []


def test_arc_without_kit_table_uses_the_fallback():
    plan = plan_run(T_START, 100e-12, T_START + 50e-12, 60e-12, [5e-15], None)
    assert (plan.source, plan.t_stop, plan.breakpoints) == ("fallback", T_START + 100e-12 + FALLBACK_WINDOW, [])


@pytest.mark.parametrize("duration, step", [(4e-12, 0.5e-12), (10.2e-12, 0.51e-12), (60e-12, 3e-12),
                                            (99.8e-12, 4.99e-12), (100.2e-12, 5e-12), (1e-9, 5e-12)])
def test_fine_step_limits(duration, step):
    assert fine_step(duration) == pytest.approx(step)


# STEPS BY PHASE
def breaks(plan):
    return np.array(plan.breakpoints)


def test_breakpoints_are_fine_on_the_ramp_and_each_output_edge_only():
    slew, loads, ramp = 30e-12, [1e-15, 100e-15], 50e-12
    t_input = T_START + ramp / 2
    plan = plan_run(T_START, ramp, t_input, slew, loads, TABLE)
    times = breaks(plan)
    assert np.all(np.diff(times) > 0) and times[-1] < plan.t_stop

    # Ramp first, then the light load's edge, which is faster than the ramp
    (light_delay, light), (heavy_delay, heavy) = kit_points(TABLE, slew, loads)
    light_start = t_input + light_delay - 1.5 * light
    light_end = t_input + light_delay + PHASE_AFTER * light
    assert T_START < light_start < T_START + ramp and fine_step(light) < fine_step(ramp)
    intervals = np.diff(np.concatenate([[T_START], times]))
    before = np.concatenate([[T_START], times])[:-1]
    assert intervals[before < light_start] == pytest.approx(BREAK_SPACING * fine_step(ramp))
    inside = (before >= light_start) & (before <= light_end)
    assert inside.sum() > 10
    assert intervals[inside] == pytest.approx(BREAK_SPACING * fine_step(light))

    # The heavy load's edge is slow, so its steps are TAIL_STEP and need no breakpoint
    assert fine_step(heavy) == TAIL_STEP
    assert times[-1] <= light_end + BREAK_SPACING * fine_step(light)


def test_no_breakpoint_past_the_last_phase():
    slew, loads, ramp = 30e-12, [1e-15], 50e-12
    t_input = T_START + ramp / 2
    plan = plan_run(T_START, ramp, t_input, slew, loads, TABLE)
    delay, transition = kit_points(TABLE, slew, loads)[0]
    last = max(T_START + ramp, t_input + delay + PHASE_AFTER * transition)
    assert breaks(plan)[-1] <= last + BREAK_SPACING * fine_step(transition)
    assert plan.t_stop > last


# DECK TEXT
def deck(edge, tmp_path, **options):
    netlist = tmp_path / "ideal_buf.sp"
    netlist.write_text(".subckt ideal_buf Y A VDD VSS\ne1 Y VSS A VSS 1\n.ends\n")
    return delay_deck(cell="ideal_buf", netlist_text=netlist.read_text(), netlist_path=str(netlist),
                      related_pin="A", pin="Y", outputs=["Y"], side={}, input_edge=edge,
                      output_edge=edge, slew=30e-12, loads=[1e-15, 100e-15], thresholds=thresholds(),
                      **options)


def pwl_times(text):
    body = re.search(r"^vstep step 0 pwl\((.*?)\)", text, re.M | re.S).group(1)
    numbers = [float(word) for word in body.split() if word != "+"]
    assert numbers[1::2] == [0.0] * (len(numbers) // 2)
    return numbers[0::2]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_deck_text_sets_steps_by_phase(tmp_path, edge):
    text = deck(edge, tmp_path, kit_table=TABLE).text
    ramp = 50e-12
    plan = plan_run(T_START, ramp, T_START + ramp / 2, 30e-12, [1e-15, 100e-15], TABLE)
    assert f".tran 1e-12 {plan.t_stop:.6e} 0 5.000000e-12\n" in text
    assert "* window from the kit's tables, 5 ps steps outside the breakpoints" in text
    assert pwl_times(text) == pytest.approx([0.0] + plan.breakpoints, rel=1e-6)
    assert f"vend_1 find v(o_1) at={plan.t_stop - 1e-12:.6e}" in text
    start, end = (0.0, 1.2) if edge == "rise" else (1.2, 0.0)
    assert f"vin in 0 pwl(0 {start} {T_START:.6e} {start} {T_START + ramp:.6e} {end})" in text


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_fallback_deck_has_one_step_and_no_breakpoints(tmp_path, edge):
    text = deck(edge, tmp_path).text
    assert "vstep" not in text
    assert f".tran 1e-12 {T_START + 50e-12 + FALLBACK_WINDOW:.6e} 0 {fine_step(50e-12):.6e}\n" in text


# WINDOW TOO SHORT
SLOW_BUFFER = """* ideal buffer with an output resistance for the window tests
.subckt slow_buf Y A VDD VSS
e1 n VSS A VSS 1
r1 n Y 10k
.ends
"""


def slow_request(tmp_path, edge, table):
    netlist = tmp_path / "slow_buf.sp"
    netlist.write_text(SLOW_BUFFER)
    return dict(cell="slow_buf", netlist_text=SLOW_BUFFER, netlist_path=str(netlist), related_pin="A",
                pin="Y", outputs=["Y"], side={}, input_edge=edge, output_edge=edge, slew=50e-12,
                loads=[0.2e-12], kit_table=table)


def rc_table(delay, transition):
    return {"slews": np.array([10e-12, 100e-12]), "loads": np.array([0.1e-12, 1e-12]),
            "delay": np.full((2, 2), delay), "transition": np.full((2, 2), transition)}


# An RC edge settles to 0.1 % 6.2 RC after its 50 % crossing, 4.5 of its 20-80 transitions, so a
# table transition of 1.6 RC covers it and one of 1.2 RC leaves the first window short.
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("transition, windows", [(1.6, 1), (1.2, 2)])
def test_window_too_short_repeats_and_then_passes(kit, tmp_path, edge, transition, windows):
    rc = 10e3 * 0.2e-12
    table = rc_table(rc * math.log(2), rc * transition)
    points, decks = run_delay_points([slow_request(tmp_path, edge, table)], tmp_path / "runs",
                                     thresholds(), jobs=1)
    assert decks == windows
    assert points[0][0]["delay"] == pytest.approx(rc * math.log(2), rel=0.02)
    assert points[0][0]["transition"] == pytest.approx(rc * math.log(4), rel=0.02)


def test_margin_is_the_one_the_window_uses(monkeypatch):
    monkeypatch.setattr(window, "MARGIN", 2.0)
    plan = plan_run(T_START, 100e-12, T_START + 50e-12, 1500e-12, [90e-15], TABLE)
    delay, transition = kit_points(TABLE, 1500e-12, [90e-15])[0]
    assert plan.t_stop == pytest.approx(T_START + 50e-12 + delay + 2.0 * transition)


@pytest.mark.parametrize("edge, share", [("rise", 0.4), ("fall", 0.6)])
def test_input_crossing_on_either_edge(edge, share):
    # A 40 % input threshold is crossed 40 % into a rising ramp and 60 % into a falling one
    levels = Thresholds(vdd=1.2, input_rise=0.4, input_fall=0.4, output_rise=0.5, output_fall=0.5,
                        lower_rise=0.2, upper_rise=0.8, lower_fall=0.2, upper_fall=0.8, derate=1.0)
    assert levels.input_time(100e-12, edge) == pytest.approx(T_START + share * 100e-12)
