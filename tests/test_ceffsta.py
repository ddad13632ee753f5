import dataclasses
import json
import os
import re
from pathlib import Path

import pytest

from etalonlib import ceffsta, mapping
from etalonlib.ceffsta import (CeffStaError, calculators, case_key, cond_text, library_header, plan_case,
                               read_output, run_sta, time_cases, write_design)
from etalonlib.cli import main
from etalonlib.csm.cases import pwl_slew, read_cases, write_cases
from etalonlib.interp import lookup
from etalonlib.liberty import parse_file, parse_text, write_file
from etalonlib.liberty.tree import read_table, write_table

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "lib" / "etalonlib_typ.lib"
CASES = ROOT / "tests" / "cases" / "csm"
HAND = 0.01  # relative, OpenSTA against our own lookup
SCALE = 1.5  # factor on the NLDM tables of one state group in the scaled copy

# Two-slope cases whose wrong edge's delay and transition both differ by more than 5 % at the pin
# slew and C1 + 1 fF. OpenSTA times a pi load as a lumped C1 + C2 only when Rpi is below Rd / 1000
# (dcalc/DmpCeff.cc, DmpCeffDelayCalc::setCeffAlgorithm), Rd being -ln(0.5) times the table's
# delay slope over load.
HAND_CASES = [
    pytest.param("sg13g2_inv_2", "A_Y_nostate_rise_two_slope_02", marks=pytest.mark.xfail(strict=True, reason=(
        "miss:ceffsta:dmp-pi-slew: Rd is 931 ohm, so Rpi = 1 ohm is not below Rd / 1000 and DMP times the "
        "pi load with its ramp model, whose driver slew is 2.7 % below the NLDM fall_transition"))),
    ("sg13g2_inv_2", "A_Y_nostate_fall_two_slope_04"),
    ("sg13g2_xnor2_1", "A_Y_default_rise_two_slope_01"),
    ("sg13g2_xnor2_1", "A_Y_default_fall_two_slope_01"),
    ("sg13g2_a21oi_1", "B1_Y_A11_A20_rise_two_slope_01"),
    ("sg13g2_a21oi_1", "B1_Y_A11_A20_fall_two_slope_01"),
]
HAND_PAIRS = [item.values if hasattr(item, "values") else item for item in HAND_CASES]

# The default group of a21oi_1 B1 copies the state (A1 * !A2), so the edge selection uses (!A1 * A2).
# Its rise tables differ from the default's, where the pull-up depends on the state.
STATE = ("sg13g2_a21oi_1", "B1_Y_A10_A21_fall_two_slope_01")
STATE_WHEN = "(!A1 * A2)"


@pytest.fixture(scope="module")
def library_path():
    if not LIBRARY.is_file():
        pytest.fail(f"{LIBRARY.relative_to(ROOT)} is missing; copy the built library into build/lib")
    return LIBRARY


@pytest.fixture(scope="module")
def library(library_path):
    return parse_file(library_path)


def committed(cell, name):
    return next(case for case in read_cases(CASES / f"{cell}.json")[1] if case.name == name)


def slew_of(case):
    return pwl_slew(case.source) if case.kind == "two_slope" else 50e-12


def lumped(case):
    """The case with R = 1 ohm and C2 = 1 fF, timed close to a lumped C1 + C2."""
    return dataclasses.replace(case, r=1.0, c2=1e-15)


def nldm(library, case, slew, name):
    units = library_header(library)
    _, timing = ceffsta._timing(library.cell(case.cell), case, case.name)
    return lookup(*ceffsta._table(library, timing, name, units, case.name), slew, case.c1 + case.c2)


def other(edge):
    return "fall" if edge == "rise" else "rise"


def fake_sta(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "sta"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# TIMED SETS

@pytest.fixture(scope="module")
def hand_cases():
    """The hand cases, then the state case and its copy on the default group, each with R = 1 ohm
    and C2 = 1 fF."""
    cases = [lumped(committed(*pair)) for pair in HAND_PAIRS]
    state = lumped(committed(*STATE))
    default = dataclasses.replace(state, name=state.name + "_as_default", timing_group="default")
    return cases + [state, default]


@pytest.fixture(scope="module")
def hand_results(library_path, hand_cases, tmp_path_factory):
    slews = {case_key(case): slew_of(case) for case in hand_cases}
    work = tmp_path_factory.mktemp("hand")
    return time_cases(library_path, hand_cases, slews, work, ["dmp_ceff_elmore"])["dmp_ceff_elmore"], slews


@pytest.fixture(scope="module")
def scaled_results(library_path, hand_cases, tmp_path_factory):
    """The state and default cases timed on a copy whose state group has every NLDM table times
    SCALE."""
    work = tmp_path_factory.mktemp("scaled")
    copy = parse_file(library_path)
    timing = copy.cell("sg13g2_a21oi_1").pin("Y").timing("B1", STATE_WHEN)
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        table = timing.group(name)
        indices, values = read_table(table, copy.group("lu_table_template", table.args[0]))
        write_table(table, indices, values * SCALE, ".9g")
    path = work / "scaled.lib"
    write_file(copy, path)
    cases = hand_cases[-2:]
    slews = {case_key(case): slew_of(case) for case in cases}
    return time_cases(path, cases, slews, work, ["dmp_ceff_elmore"])["dmp_ceff_elmore"]


# CALCULATORS

def test_calculators_of_the_installed_build():
    names = calculators()
    assert set(ceffsta.REQUIRED) <= set(names)
    assert "lumped_cap" in names


def test_build_without_prima_fails(tmp_path, monkeypatch):
    fake_sta(tmp_path, monkeypatch, "echo '== calculators arnoldi ccs_ceff dmp_ceff_elmore dmp_ceff_two_pole'")
    with pytest.raises(CeffStaError, match="without prima"):
        calculators()


# SPEF AND NET

def test_spef_is_read_without_warning_and_gives_our_pi_model(library, library_path, tmp_path):
    case = committed("sg13g2_inv_2", "A_Y_nostate_rise_two_slope_01")
    plans = [plan_case(library, case, slew_of(case), library_header(library))]
    paths = write_design(case.cell, plans, library_header(library), tmp_path)
    results = run_sta(library_path, case.cell, paths, "dmp_ceff_elmore", tmp_path / "sta.log", plans)
    log = (tmp_path / "sta.log").read_text()
    assert not re.search(r"Warning|Error", log)

    # OpenSTA's pi model is near capacitance, resistance, far capacitance
    pi = re.search(r"^== pi u0 (\S+) (\S+) (\S+)$", log, re.M)
    assert [float(value) for value in pi.groups()] == [pytest.approx(case.c1, rel=1e-5),
                                                       pytest.approx(case.r, rel=1e-5),
                                                       pytest.approx(case.c2, rel=1e-5)]
    net = re.search(r"^== net u0 (\S+)$", log, re.M)
    assert float(net.group(1)) == pytest.approx(case.c1 + case.c2, rel=1e-5)
    assert set(results[case_key(case)]) == set(ceffsta.FIGURES)


def test_warning_in_the_log_fails(library, library_path, tmp_path):
    case = committed("sg13g2_inv_2", "A_Y_nostate_rise_two_slope_01")
    plans = [plan_case(library, case, slew_of(case), library_header(library))]
    paths = write_design(case.cell, plans, library_header(library), tmp_path)
    paths["spef"].write_text(paths["spef"].read_text().replace("*I u0:Y O", "*I u0:Z O"))
    with pytest.raises(CeffStaError, match="Warning .*u0:Z"):
        run_sta(library_path, case.cell, paths, "dmp_ceff_elmore", tmp_path / "sta.log", plans)


# HAND CALCULATION

@pytest.mark.parametrize("cell, name", HAND_CASES)
def test_lumped_load_gives_the_nldm_tables_of_its_edge(library, hand_results, cell, name):
    results, slews = hand_results
    case = lumped(committed(cell, name))
    figures = results[case_key(case)]
    slew = slews[case_key(case)]
    output = plan_case(library, case, slew, library_header(library))["output_edge"]

    assert figures["driver_delay"] == pytest.approx(nldm(library, case, slew, f"cell_{output}"), rel=HAND)
    assert figures["driver_slew"] == pytest.approx(nldm(library, case, slew, f"{output}_transition"), rel=HAND)
    assert figures["far_delay"] == pytest.approx(figures["driver_delay"], rel=HAND)
    assert figures["far_slew"] == pytest.approx(figures["driver_slew"], rel=HAND)

    # The other edge's tables must miss
    assert figures["driver_delay"] != pytest.approx(nldm(library, case, slew, f"cell_{other(output)}"), rel=HAND)
    assert figures["driver_slew"] != pytest.approx(nldm(library, case, slew, f"{other(output)}_transition"),
                                                   rel=HAND)


def test_output_edge_follows_the_function_at_the_side_values(library):
    units = library_header(library)
    for cell, name, edge in [("sg13g2_inv_2", "A_Y_nostate_rise_two_slope_02", "fall"),
                             ("sg13g2_xnor2_1", "A_Y_default_rise_two_slope_01", "fall"),
                             ("sg13g2_mux2_1", "A0_X_A10_S0_fall_two_slope_01", "fall")]:
        case = committed(cell, name)
        assert plan_case(library, case, slew_of(case), units)["output_edge"] == edge
    case = dataclasses.replace(committed("sg13g2_xnor2_1", "A_Y_default_rise_two_slope_01"), side={"B": 1})
    assert plan_case(library, case, slew_of(case), units)["output_edge"] == "rise"


# EDGE SELECTION

def test_state_and_default_groups_time_their_own_tables(library, hand_cases, hand_results, scaled_results):
    results, slews = hand_results
    state, default = hand_cases[-2:]
    slew = slews[case_key(state)]
    for case in (state, default):
        assert results[case_key(case)]["driver_delay"] == pytest.approx(nldm(library, case, slew, "cell_rise"),
                                                                        rel=HAND)
    assert results[case_key(state)]["driver_delay"] != pytest.approx(results[case_key(default)]["driver_delay"],
                                                                     rel=0.05)

    # Only the state case follows its group's scaled tables
    for figure in ("driver_delay", "driver_slew", "far_delay"):
        assert scaled_results[case_key(state)][figure] == pytest.approx(SCALE * results[case_key(state)][figure],
                                                                        rel=HAND)
        assert scaled_results[case_key(default)][figure] == pytest.approx(results[case_key(default)][figure],
                                                                          rel=1e-6)


def test_kept_edge_and_disabled_count_per_group(library):
    units = library_header(library)
    state = committed(*STATE)
    plan = plan_case(library, state, slew_of(state), units)
    assert (plan["cond"], plan["edges"]) == ("!A1*A2", 6)
    default = committed("sg13g2_a21oi_1", "B1_Y_default_rise_two_slope_01")
    assert plan_case(library, default, slew_of(default), units)["cond"] == ""


# INDEX RANGE

@pytest.mark.parametrize("slew, load, text", [
    (2.5074e-9 * 1.000001, None, "slew 2.507 ns above the index's 2.507 ns (cell_fall)"),
    (18.6e-12 * 0.999999, None, "slew 0.0186 ns below the index's 0.0186 ns (cell_fall)"),
    (None, 0.6e-12 * 1.000001, "load 0.6 pF above the index's 0.6 pF (cell_fall)"),
    (None, 1e-15 * 0.999999, "load 0.001 pF below the index's 0.001 pF (cell_fall)"),
    (3.1e-9, None, "slew 3.1 ns above the index's 2.507 ns (cell_fall)"),
])
def test_case_just_outside_the_index_is_not_valued(library, slew, load, text):
    case = committed("sg13g2_inv_2", "A_Y_nostate_rise_two_slope_01")
    if load is not None:
        case = dataclasses.replace(case, c1=load / 2, c2=load / 2)
    assert plan_case(library, case, slew or slew_of(case), library_header(library)) == {"outside_index": text}


@pytest.mark.parametrize("slew, load", [(2.5074e-9, None), (18.6e-12, None), (None, 0.6e-12), (None, 1e-15)])
def test_case_at_the_index_ends_is_timed(library, slew, load):
    case = committed("sg13g2_inv_2", "A_Y_nostate_rise_two_slope_01")
    if load is not None:
        case = dataclasses.replace(case, c1=load / 2, c2=load / 2)
    assert "case" in plan_case(library, case, slew or slew_of(case), library_header(library))


def test_outside_case_comes_back_as_outside_index(library_path, tmp_path):
    inside = committed("sg13g2_inv_2", "A_Y_nostate_rise_two_slope_01")
    outside = committed("sg13g2_inv_2", "A_Y_nostate_rise_two_slope_02")
    slews = {case_key(inside): slew_of(inside), case_key(outside): 3.1e-9}
    results = time_cases(library_path, [inside, outside], slews, tmp_path, ["dmp_ceff_elmore", "ccs_ceff"])
    for calculator in ("dmp_ceff_elmore", "ccs_ceff"):
        assert results[calculator][case_key(outside)] == {
            "outside_index": "slew 3.1 ns above the index's 2.507 ns (cell_fall)"}
        assert set(results[calculator][case_key(inside)]) == set(ceffsta.FIGURES)


# CURRENT VECTORS

def test_case_outside_the_current_vectors_is_dmp_ceff_elmore_under_ccs_ceff(library, library_path, tmp_path):
    units = library_header(library)
    outside = committed("sg13g2_inv_2", "A_Y_nostate_fall_two_slope_01")
    inside = committed("sg13g2_inv_2", "A_Y_nostate_fall_two_slope_02")
    plans = [plan_case(library, case, slew_of(case), units) for case in (outside, inside)]
    assert plans[0]["vectors_outside"] == ("C1 0.0004153 pF below the index's 0.001 pF of the current vectors, "
                                           "where ccs_ceff falls back to dmp_ceff_elmore")
    assert plans[1]["vectors_outside"] is None

    paths = write_design(outside.cell, plans, units, tmp_path)
    ccs = run_sta(library_path, outside.cell, paths, "ccs_ceff", tmp_path / "ccs.log", plans)
    dmp = run_sta(library_path, outside.cell, paths, "dmp_ceff_elmore", tmp_path / "dmp.log", plans)
    # The fallback gives dmp_ceff_elmore's figures to the last bit
    assert ccs[case_key(outside)] == dmp[case_key(outside)]
    assert ccs[case_key(inside)] != dmp[case_key(inside)]

    slews = {case_key(case): slew_of(case) for case in (outside, inside)}
    results = time_cases(library_path, [outside, inside], slews, tmp_path / "work", ["ccs_ceff", "dmp_ceff_elmore"])
    assert results["ccs_ceff"][case_key(outside)] == {"outside_index": plans[0]["vectors_outside"]}
    assert results["dmp_ceff_elmore"][case_key(outside)] == dmp[case_key(outside)]
    assert results["ccs_ceff"][case_key(inside)] == ccs[case_key(inside)]


# OPENSTA OUTPUT

@pytest.fixture(scope="module")
def two_plans(library):
    units = library_header(library)
    cases = [committed("sg13g2_xnor2_1", "A_Y_B0_rise_two_slope_01"),
             committed("sg13g2_xnor2_1", "A_Y_default_fall_two_slope_01")]
    return [plan_case(library, case, slew_of(case), units) for case in cases]


def good_output(plans, calculator="dmp_ceff_elmore"):
    lines = ["== calculators arnoldi ccs_ceff dmp_ceff_elmore dmp_ceff_two_pole lumped_cap prima unit"]
    for position, plan in enumerate(plans):
        case = plan["case"]
        lines.append(f"== edge u{position} cond {{{plan['when'] or ''}}} disabled {plan['edges'] - 1}")
    for position, plan in enumerate(plans):
        case = plan["case"]
        lines += [f"== case u{position} {plan['output_edge']} input_slew {plan['slew']!r} driver_delay 1.5e-11 "
                  f"driver_slew 2.5e-11 far_delay 1.75e-11 far_slew 3e-11",
                  f"== net u{position} {case.c1 + case.c2!r}",
                  f"== pi u{position} {case.c1!r} {case.r!r} {case.c2!r}"]
    return "\n".join(lines + ["== end", ""])


def test_output_is_read(two_plans):
    results = read_output(good_output(two_plans), two_plans, "dmp_ceff_elmore")
    assert results[case_key(two_plans[0]["case"])] == {"far_delay": 1.75e-11, "far_slew": 3e-11,
                                                       "driver_delay": 1.5e-11, "driver_slew": 2.5e-11}
    assert len(results) == 2


@pytest.mark.parametrize("old, new, message", [
    ("== case u1 ", "== case_ u1 ", "cannot read"),
    ("driver_delay 1.5e-11 driver_slew 2.5e-11 far_delay 1.75e-11 far_slew 3e-11\n== net u1",
     "driver_delay 1.5e-1x driver_slew 2.5e-11 far_delay 1.75e-11 far_slew 3e-11\n== net u1", "cannot read"),
    ("far_slew 3e-11\n== net u1", "far_slew nan\n== net u1", "cannot read"),
    ("far_slew 3e-11\n== net u1", "far_slew 1e999\n== net u1", "not finite"),
    ("== end\n", "", "ends before the end line"),
    ("== end\n", "== end\nSegment 0x1\n", "text after the end line"),
    ("== calculators", "Warning: something\n== calculators", "cannot read"),
    ("== edge u0", "== edge u7", "unknown instance u7"),
    ("== net u0", "== net u1 1e-15\n== net u0", "a second net line of u1"),
])
def test_garbled_output_fails(two_plans, old, new, message):
    text = good_output(two_plans)
    assert old in text
    with pytest.raises(CeffStaError, match=message):
        read_output(text.replace(old, new, 1), two_plans, "dmp_ceff_elmore")


@pytest.mark.parametrize("prefix, message", [("== edge u1", "no edge line"), ("== case u1", "no case line"),
                                             ("== net u1", "no net line"), ("== pi u1", "no pi line")])
def test_missing_line_fails(two_plans, prefix, message):
    text = "".join(line for line in good_output(two_plans).splitlines(keepends=True) if not line.startswith(prefix))
    with pytest.raises(CeffStaError, match=message):
        read_output(text, two_plans, "dmp_ceff_elmore")


def test_missing_calculator_fails(two_plans):
    text = good_output(two_plans).replace(" prima", "")
    with pytest.raises(CeffStaError, match="prima: not among OpenSTA's delay calculators"):
        read_output(text, two_plans, "prima")
    with pytest.raises(CeffStaError, match="no calculators line"):
        read_output(text.split("\n", 1)[1], two_plans, "dmp_ceff_elmore")


def test_pi_model_is_needed_only_where_opensta_reduces_to_one(two_plans):
    text = "".join(line for line in good_output(two_plans).splitlines(keepends=True) if not line.startswith("== pi"))
    assert len(read_output(text, two_plans, "arnoldi")) == 2
    with pytest.raises(CeffStaError, match="no pi line"):
        read_output(text, two_plans, "ccs_ceff")


@pytest.mark.parametrize("edit, message", [
    (lambda text, plan: text.replace("cond {!B} disabled", "cond {B} disabled"), "kept the edge with cond 'B'"),
    (lambda text, plan: text.replace("cond {} disabled 5", "cond {!B} disabled 5"), "kept the edge with cond '!B'"),
    (lambda text, plan: text.replace("cond {!B} disabled 5", "cond {!B} disabled 4"), "4 edges disabled, not 5"),
    (lambda text, plan: text.replace("== case u0 fall", "== case u0 rise"), "the rise edge was read, not the fall"),
    (lambda text, plan: text.replace(f"input_slew {plan['slew']!r}", f"input_slew {plan['slew'] * 1.001!r}"),
     "input slew"),
    (lambda text, plan: text.replace(f"== net u0 {plan['case'].c1 + plan['case'].c2!r}",
                                     f"== net u0 {(plan['case'].c1 + plan['case'].c2) * 2!r}"),
     "net capacitance is"),
    (lambda text, plan: text.replace(f"{plan['case'].r!r}", f"{plan['case'].r / 2!r}"), "pi model resistance"),
])
def test_output_against_the_case_fails(two_plans, edit, message):
    text = edit(good_output(two_plans), two_plans[0])
    with pytest.raises(CeffStaError, match=re.escape(message)):
        read_output(text, two_plans, "dmp_ceff_elmore")


def test_unit_calculator_reads_no_net(two_plans):
    text = good_output(two_plans)
    for plan in two_plans:
        text = text.replace(repr(plan["case"].c1 + plan["case"].c2), "0.0")
    assert len(read_output(text, two_plans, "unit")) == 2
    with pytest.raises(CeffStaError, match="net capacitance is 0 F"):
        read_output(text, two_plans, "dmp_ceff_elmore")


def test_failed_sta_run_fails(library, library_path, tmp_path, monkeypatch, two_plans):
    paths = write_design("sg13g2_xnor2_1", two_plans, library_header(library), tmp_path)
    fake_sta(tmp_path, monkeypatch, "echo '== calculators dmp_ceff_elmore'; exit 3")
    with pytest.raises(CeffStaError, match="exit status 3"):
        run_sta(library_path, "sg13g2_xnor2_1", paths, "dmp_ceff_elmore", tmp_path / "sta.log", two_plans)


def test_sta_time_out_fails(library, library_path, tmp_path, monkeypatch, two_plans):
    paths = write_design("sg13g2_xnor2_1", two_plans, library_header(library), tmp_path)
    fake_sta(tmp_path, monkeypatch, "sleep 5")
    monkeypatch.setattr(mapping, "TIMEOUT", 1)
    with pytest.raises(mapping.MappingError, match="timed out after 1 s"):
        run_sta(library_path, "sg13g2_xnor2_1", paths, "dmp_ceff_elmore", tmp_path / "sta.log", two_plans)


# LIBRARY AND CASES

HEADER = """library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
}
"""


def test_library_header_gives_units():
    assert library_header(parse_text(HEADER)) == {"time": pytest.approx(1e-9), "capacitance": pytest.approx(1e-12)}


@pytest.mark.parametrize("old, new, message", [
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.6;", "slew_derate_from_library is 0.6"),
    ("slew_derate_from_library : 1;", "", "no slew_derate_from_library"),
    ("slew_lower_threshold_pct_fall : 20;", "slew_lower_threshold_pct_fall : 10;",
     "slew_lower_threshold_pct_fall is 10"),
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : 90;",
     "slew_upper_threshold_pct_rise is 90"),
    ("slew_upper_threshold_pct_rise : 80;", "slew_upper_threshold_pct_rise : eighty;", "is not a number"),
    ('time_unit : "1ns";', "", "no time_unit"),
])
def test_library_header_refusals(old, new, message):
    with pytest.raises(CeffStaError, match=message):
        library_header(parse_text(HEADER.replace(old, new)))


@pytest.mark.parametrize("when, text", [("(!A1 * !A2)", "!A1*!A2"), ("!B", "!B"), ("(A + B) * (C + D)", "(A+B)*(C+D)"),
                                        ("((A * B))", "(A*B)"), ("", "")])
def test_cond_text(when, text):
    assert cond_text(when) == text


@pytest.mark.parametrize("change, message", [
    (dict(side={"A1": 1}), "side pins \\['A1'\\] are not the other inputs"),
    (dict(side={"A1": 0, "A2": 0}), "do not meet when"),
    (dict(timing_group="(A1 * A2)"), "0 timing groups with when"),
    (dict(timing_group=""), "timing group \"\" needs one group without when, and the arc has 4"),
    (dict(pin="A1"), "A1 is not an output pin"),
])
def test_case_refusals(library, change, message):
    case = dataclasses.replace(committed("sg13g2_a21oi_1", "B1_Y_A11_A20_rise_two_slope_01"), **change)
    with pytest.raises(CeffStaError, match=message):
        plan_case(library, case, slew_of(case), library_header(library))


def test_side_that_holds_the_output_fails(library):
    case = dataclasses.replace(committed("sg13g2_nand2_1", "A_Y_B1_rise_two_slope_01"), side={"B": 0})
    with pytest.raises(CeffStaError, match="the side values hold Y at 1"):
        plan_case(library, case, slew_of(case), library_header(library))


@pytest.mark.parametrize("slew", [0.0, -1e-12, float("nan"), "50e-12", None])
def test_bad_slew_fails(library, slew):
    case = committed("sg13g2_inv_2", "A_Y_nostate_rise_two_slope_01")
    with pytest.raises(CeffStaError, match="is not a positive number of seconds"):
        plan_case(library, case, slew, library_header(library))


def test_missing_slew_fails(library_path, tmp_path):
    case = committed("sg13g2_inv_2", "A_Y_nostate_rise_two_slope_01")
    with pytest.raises(CeffStaError, match="no slew given"):
        time_cases(library_path, [case], {case.name: 50e-12}, tmp_path, ["dmp_ceff_elmore"])


# COMMAND

def test_command_writes_the_report(library_path, tmp_path, capsys):
    header, cases = read_cases(CASES / "sg13g2_inv_2.json")
    path = tmp_path / "cases.json"
    write_cases(path, header, cases[:2])
    slews = tmp_path / "slews.json"
    slews.write_text(json.dumps({case_key(case): slew_of(case) for case in cases[:2]}))
    assert main(["ceffsta", "--cases", str(path), "--slews", str(slews), "--lib", str(library_path),
                 "--work", str(tmp_path / "work"), "--report", str(tmp_path / "report.json"),
                 "--calculator", "arnoldi", "--calculator", "prima"]) == 0
    report = json.loads((tmp_path / "report.json").read_text())
    assert report["calculators"] == ["arnoldi", "prima"]
    assert set(report["results"]["prima"]) == {case_key(case) for case in cases[:2]}
    assert "etalonlib ceffsta prima: 2 cases timed, 0 outside the index" in capsys.readouterr().out


def test_command_with_garbled_slews_fails(library_path, tmp_path, capsys):
    slews = tmp_path / "slews.json"
    slews.write_text("{")
    report = tmp_path / "report.json"
    report.write_text("{}")
    assert main(["ceffsta", "--cases", str(CASES / "sg13g2_inv_2.json"), "--slews", str(slews), "--lib",
                 str(library_path), "--work", str(tmp_path / "work"), "--report", str(report)]) == 1
    assert "garbled slews" in capsys.readouterr().err
    assert not report.exists()
