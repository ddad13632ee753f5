import json
import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import ROOT
from etalonlib.ceff import (Library, Unvalued, bin_name, bound, charge_capacitance, drive_resistance,
                            effective_capacitance, far_ramp, judged, methods_of, nldm, pi_matrices, predict,
                            ramp_prediction, ramp_time, report_markdown, response, run_study, summarise,
                            thevenin_fit, thevenin_prediction, worst)
from etalonlib.csm.cases import CaseError
from etalonlib.spice import Deck, run_deck

CASES = ROOT / "tests" / "cases" / "ceff"
PI_LIB = CASES / "pi.lib"
TYPICAL = ROOT / "build" / "lib" / "etalonlib_typ.lib"
VDD = 1.2
TWENTY_EIGHTY = (0.2, 0.8)

# pi load of the second simulations
C1, R, C2 = 5e-15, 2e3, 10e-15
RAMP = 100e-12
RD = 3e3


def transient(folder, title, lines, measures, stop):
    text = "\n".join([f"* {title}", *lines, f".tran 0.01p {stop:.6e} 0 0.01p", *measures,
                      ".control", "run", "quit", ".endc", ".end"]) + "\n"
    names = [line.split()[2] for line in measures]
    return run_deck(Deck(title.replace(" ", "_"), text, names), folder)


def crossings(node):
    return [f".meas tran {node}_{percent} when v({node})={percent / 100 * VDD:.6f} cross=1"
            for percent in (20, 50, 80)]


def far_figures(values, node, offset):
    return values[f"{node}_50"] - offset, values[f"{node}_80"] - values[f"{node}_20"]


def pwl(start, ramp):
    corner = f" {start:.9e} 0" if start > 0 else ""
    return f"pwl(0 0{corner} {start + ramp:.9e} {VDD})"


@pytest.fixture(scope="module")
def pi_library():
    return Library(PI_LIB)


@pytest.fixture(scope="module")
def typical():
    if not TYPICAL.is_file():
        pytest.fail(f"{TYPICAL.relative_to(ROOT)} is missing; make lib builds it")
    return Library(TYPICAL)


def steady_tables(library, cell="steady"):
    return library.tables(library.group(cell, "A", "Y", ""), "rise")


# CLOSED FORMS AGAINST NGSPICE
TIMES = (30e-12, 100e-12, 160e-12)


@pytest.fixture(scope="module")
def pi_run(kit, tmp_path_factory):
    lines = [f"va a 0 {pwl(0, RAMP)}", f"c1a a 0 {C1}", f"ra a af {R}", f"c2a af 0 {C2}",
             f"vt t 0 {pwl(0, RAMP)}", f"rd t n {RD}", f"c1n n 0 {C1}", f"rn n f {R}", f"c2f f 0 {C2}"]
    measures = [f".meas tran charge integ i(va) from=0 to={RAMP / 2:.6e}"]
    for position, time in enumerate(TIMES):
        measures += [f".meas tran {node}{position} find v({node}) at={time:.6e}" for node in ("af", "n", "f")]
    return transient(tmp_path_factory.mktemp("pi"), "ramp into a pi load", lines, measures, 400e-12)


def test_charge_capacitance_matches_the_source_charge(pi_run):
    charge = -pi_run["charge"]
    assert charge == pytest.approx(charge_capacitance(C1, R, C2, RAMP) * VDD / 2, rel=5e-3)
    assert charge != pytest.approx(charge_capacitance(C1, R, 2 * C2, RAMP) * VDD / 2, rel=5e-3)
    assert charge != pytest.approx(charge_capacitance(C1, 2 * R, C2, RAMP) * VDD / 2, rel=5e-3)


def test_far_ramp_matches_the_far_end(pi_run):
    tau = R * C2
    measured = np.array([pi_run[f"af{position}"] / VDD for position in range(len(TIMES))])
    assert np.abs(far_ramp(TIMES, RAMP, tau) - measured).max() <= 5e-3
    assert np.abs(far_ramp(TIMES, RAMP, 2 * tau) - measured).max() > 5e-3


def test_thevenin_response_matches_both_nodes(pi_run):
    measured = np.array([[pi_run[f"{node}{position}"] / VDD for node in ("n", "f")]
                         for position in range(len(TIMES))])
    assert np.abs(response(*pi_matrices(RD, C1, R, C2), RAMP, TIMES) - measured).max() <= 5e-3
    assert np.abs(response(*pi_matrices(RD, C2, R, C1), RAMP, TIMES) - measured).max() > 5e-3
    assert np.abs(response(*pi_matrices(2 * RD, C1, R, C2), RAMP, TIMES) - measured).max() > 5e-3


def test_far_end_figures_of_both_methods_match_ngspice(pi_library, kit, tmp_path):
    tables = steady_tables(pi_library)
    ramp = ramp_prediction(tables, 50e-12, C1, R, C2, 1.0, TWENTY_EIGHTY)
    thevenin = thevenin_prediction(tables, 50e-12, C1, R, C2, 1.0, TWENTY_EIGHTY)

    # The pin's 50 % is at time 0 of the predictions, so both sources are shifted by an offset.
    offset = 200e-12
    duration = ramp_time(ramp["transition"], 1.0, TWENTY_EIGHTY)
    lines = [f"vr r 0 {pwl(offset + ramp['delay'] - duration / 2, duration)}", f"rr r rf {R}", f"c2r rf 0 {C2}",
             f"vt t 0 {pwl(offset + thevenin['start'], thevenin['ramp'])}", f"rd t n {thevenin['rd']:.9e}",
             f"c1n n 0 {C1}", f"rn n tf {R}", f"c2n tf 0 {C2}"]
    measures = crossings("rf") + crossings("tf")
    values = transient(tmp_path, "far end of both predictions", lines, measures, 700e-12)
    for node, prediction in (("rf", ramp), ("tf", thevenin)):
        delay, slew = far_figures(values, node, offset)
        assert prediction["far_delay"] == pytest.approx(delay, rel=2e-3)
        assert prediction["far_slew"] == pytest.approx(slew, rel=2e-3)


# CEFF ITERATION
def test_ramp_time_applies_derate_and_thresholds():
    assert ramp_time(60e-12, 0.5, (0.3, 0.7)) == pytest.approx(75e-12)
    assert ramp_time(60e-12, 1.0, TWENTY_EIGHTY) == pytest.approx(100e-12)


def hand_iteration(c1, r, c2, derate=1.0):
    ceff = c1 + c2
    for rounds in range(1, 21):
        ramp = derate * (20e-12 + 4e3 * ceff) / 0.6
        new = c1 + c2 * (1 - (2 * r * c2 / ramp) * (1 - math.exp(-ramp / (2 * r * c2))))
        if abs(new - ceff) <= 1e-3 * ceff:
            return new, rounds
        ceff = new
    raise AssertionError("the hand iteration did not settle")


# The last change of the 500 ohm case is 0.0998 %, just inside the 0.1 % that ends the iteration, and
# the 2 kohm case changes by 0.1011 % in round 7, just past it, so it takes an eighth round.
@pytest.mark.parametrize("c1, r, c2, rounds", [(C1, R, C2, 4), (2e-15, 500, 20e-15, 3), (2e-15, 2e3, 20e-15, 8)])
def test_iteration_matches_a_hand_calculation(pi_library, c1, r, c2, rounds):
    ceff, counted = hand_iteration(c1, r, c2)
    found, history = effective_capacitance(steady_tables(pi_library), 50e-12, c1, r, c2, 1.0, TWENTY_EIGHTY)
    assert found == pytest.approx(ceff)
    assert (len(history) - 1, counted) == (rounds, rounds)
    assert nldm(steady_tables(pi_library), 50e-12, ceff) == pytest.approx(
        [10e-12 + 0.1 * 50e-12 + 2e3 * ceff, 20e-12 + 4e3 * ceff])


def variant(folder, *replacements):
    text = PI_LIB.read_text()
    for old, new in replacements:
        assert old in text
        text = text.replace(old, new)
    path = folder / "variant.lib"
    path.write_text(text)
    return Library(path)


HALF_DERATE = ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;")


def test_predict_reads_the_tables_at_the_pin_slew_over_the_derate(tmp_path):
    library = variant(tmp_path, HALF_DERATE)
    ceff, rounds = hand_iteration(C1, R, C2, derate=0.5)
    found = predict(library, case("steady"), "rise", 50e-12)["ramp"]
    assert (found["ceff"], found["rounds"]) == (pytest.approx(ceff), rounds)
    assert found["delay"] == pytest.approx(10e-12 + 0.1 * 100e-12 + 2e3 * ceff)


def case(cell, c1=C1, r=R, c2=C2):
    return SimpleNamespace(cell=cell, related_pin="A", pin="Y", timing_group="", c1=c1, r=r, c2=c2)


@pytest.mark.parametrize("cell, slew, load, reason", [
    ("swinging", 50e-12, (1e-15, 5e3, 20e-15), "not converged after 20 rounds"),
    ("steady", 5e-12, (C1, R, C2), "outside the index: index_1"),
    ("steady", 50e-12, (0.2e-15, 20e3, 5e-15), "outside the index: index_2"),
])
def test_unvalued_iteration_leaves_both_methods_unvalued(pi_library, cell, slew, load, reason):
    with pytest.raises(Unvalued, match=reason):
        effective_capacitance(steady_tables(pi_library, cell), slew, *load, 1.0, TWENTY_EIGHTY)
    found = predict(pi_library, case(cell, *load), "rise", slew)
    assert set(found) == {"ramp", "thevenin"}
    for value in found.values():
        assert list(value) == ["unvalued"] and value["unvalued"].startswith(reason)


def test_no_thevenin_fit_keeps_the_ramp_value(pi_library):
    tables = steady_tables(pi_library, "thin")
    ceff, _ = effective_capacitance(tables, 50e-12, C1, R, C2, 1.0, TWENTY_EIGHTY)
    transition = nldm(tables, 50e-12, ceff)[1]
    assert transition < 10e3 * ceff
    with pytest.raises(Unvalued, match="no Thevenin fit"):
        thevenin_fit(tables, 50e-12, ceff, 1.0, TWENTY_EIGHTY)

    found = predict(pi_library, case("thin"), "rise", 50e-12)
    assert list(found["thevenin"]) == ["unvalued"]
    assert found["thevenin"]["unvalued"].startswith("no Thevenin fit")
    assert found["ramp"]["far_delay"] > found["ramp"]["delay"] > 0


# THEVENIN DRIVER
def test_drive_resistance_uses_the_last_load_interval():
    slews, loads = np.array([10e-12, 200e-12]), np.array([1e-15, 10e-15, 50e-15])
    transition = np.array([[20e-12, 40e-12, 150e-12], [30e-12, 50e-12, 200e-12]])
    tables = [(slews, loads, transition), (slews, loads, transition)]
    slope = ((150e-12 + 200e-12) / 2 - (40e-12 + 50e-12) / 2) / 40e-15
    assert drive_resistance(tables, 105e-12, TWENTY_EIGHTY) == pytest.approx(slope / math.log(4))
    assert drive_resistance(tables, 105e-12, (0.3, 0.9)) == pytest.approx(slope / math.log(7))


def fitted_figures(fit, ceff, folder):
    """Delay from the pin's 50 % and 20-80 time of the fitted source into Ceff alone, by ngspice."""
    offset = 300e-12
    lines = [f"vs s 0 {pwl(offset + fit['start'], fit['ramp'])}", f"rd s c {fit['rd']:.9e}", f"cc c 0 {ceff}"]
    return far_figures(transient(folder, "thevenin fit", lines, crossings("c"), 900e-12), "c", offset)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_thevenin_fit_gives_back_the_nldm_figures(typical, kit, tmp_path, edge):
    tables = typical.tables(typical.group("sg13g2_inv_2", "A", "Y", ""), edge)
    slew, ceff = 100e-12, 20e-15
    delay, transition = nldm(tables, slew, ceff)
    fit = thevenin_fit(tables, slew, ceff, typical.derate, typical.thresholds[edge])
    found_delay, found_slew = fitted_figures(fit, ceff, tmp_path)
    assert found_delay == pytest.approx(delay, rel=1e-3)
    assert found_slew == pytest.approx(transition * typical.derate, rel=1e-3)


def test_thevenin_fit_under_a_derate_gives_back_the_nldm_figures(kit, tmp_path):
    tables = steady_tables(variant(tmp_path, HALF_DERATE))
    ceff = 10e-15
    delay, transition = nldm(tables, 100e-12, ceff)
    fit = thevenin_fit(tables, 100e-12, ceff, 0.5, TWENTY_EIGHTY)
    assert fit["rd"] == pytest.approx(2e3 / math.log(4))
    found_delay, found_slew = fitted_figures(fit, ceff, tmp_path)
    assert found_delay == pytest.approx(delay, rel=1e-3)
    assert found_slew == pytest.approx(0.5 * transition, rel=1e-3)


# A falling output passes 90 % of VDD at 0.1 of its swing and 30 % at 0.7, so an RC driver covers
# the 90-30 fall transition in R C ln 3.
def test_fall_thresholds_are_shares_of_the_falling_swing(tmp_path):
    library = variant(tmp_path, ("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                      ("slew_lower_threshold_pct_fall : 20", "slew_lower_threshold_pct_fall : 30"),
                      ("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 90"))
    found = predict(library, case("steady"), "fall", 50e-12)["thevenin"]
    assert found["rd"] == pytest.approx(4e3 / math.log(3))


# STUDY
REFERENCE = {"far_delay": 100e-12, "far_slew": 20e-12}


def judged_errors(delay_error, slew_error, reference=REFERENCE):
    return judged({"far_delay": reference["far_delay"] + delay_error,
                   "far_slew": reference["far_slew"] + slew_error}, reference)


def test_bound_is_five_percent_or_two_picoseconds():
    assert bound(100e-12) == pytest.approx(5e-12)
    assert bound(-100e-12) == pytest.approx(5e-12)
    assert bound(20e-12) == pytest.approx(2e-12)
    assert bound(41e-12) == pytest.approx(2.05e-12)


@pytest.mark.parametrize("delay_error, slew_error, misses", [
    (5.01e-12, 1.99e-12, (True, False)),
    (4.99e-12, 2.01e-12, (False, True)),
    (-5.01e-12, -1.99e-12, (True, False)),
    (-4.99e-12, -2.01e-12, (False, True)),
])
def test_judged_marks_a_miss_just_past_the_bound(delay_error, slew_error, misses):
    found = judged_errors(delay_error, slew_error)
    assert (found["far_delay"]["miss"], found["far_slew"]["miss"]) == misses
    assert found["far_delay"]["relative"] == pytest.approx(delay_error / 100e-12, rel=1e-6)
    assert judged({"unvalued": "no Thevenin fit: x"}, REFERENCE) == {"unvalued": "no Thevenin fit: x"}


@pytest.mark.parametrize("value, name", [
    (0.0, "0 to 0.03"), (0.0299999, "0 to 0.03"), (0.03, "0.03 to 0.1"), (0.0999999, "0.03 to 0.1"),
    (0.1, "0.1 to 0.3"), (0.2999999, "0.1 to 0.3"), (0.3, "0.3 and above"), (40.0, "0.3 and above"),
])
def test_bin_name_at_each_edge(value, name):
    assert bin_name(value) == name


def test_negative_shielding_is_in_no_bin():
    with pytest.raises(ValueError, match="in no bin"):
        bin_name(-1e-9)


def entry(name, delay_error, reference=REFERENCE):
    return {"case": name, "methods": {"ramp": judged_errors(delay_error, 0.0, reference)}}


def test_worst_is_furthest_past_its_bound_in_both_orders():
    large = entry("large", 4e-12)                                          # 0.8 of 5 ps
    short = entry("short", -1.9e-12, {"far_delay": 30e-12, "far_slew": 20e-12})   # 0.95 of 2 ps
    for entries in ([large, short], [short, large]):
        assert worst(entries, ("ramp", "far_delay"))["case"] == "short"
    twin = entry("twin", 4e-12)
    assert worst([large, twin], ("ramp", "far_delay"))["case"] == "large"
    assert worst([twin, large], ("ramp", "far_delay"))["case"] == "twin"
    assert worst([{"case": "none", "methods": {"ramp": {"unvalued": "x"}}}], ("ramp", "far_delay")) is None


def study_row(name, shielding, ramp, thevenin, kind="rc_line"):
    return {"case": name, "cell": "steady", "group": "A_Y", "input_edge": "rise", "output_edge": "rise",
            "kind": kind, "shielding": shielding, "reference": REFERENCE,
            "methods": {"ramp": ramp, "thevenin": thevenin, "sta dmp": judged_errors(1e-12, 0.0),
                        "csm": judged_errors(0.0, 0.0)}}


STUDY = [study_row("one", 0.01, judged_errors(6e-12, 0.0), {"unvalued": "no Thevenin fit: x"}),
         study_row("two", 0.02, judged_errors(-1e-12, 0.4e-12), judged_errors(2e-12, 0.0)),
         study_row("three", 0.5, judged_errors(0.0, -3e-12), {"unvalued": "not converged after 20 rounds"},
                   kind="two_slope")]


def test_summarise_counts_misses_and_unvalued():
    found = {entry["method"]: entry for entry in summarise(STUDY, ["ramp", "thevenin"])}
    assert (found["ramp"]["cases"], found["ramp"]["unvalued"], found["ramp"]["misses"]) == (
        3, 0, {"far_delay": 1, "far_slew": 1})
    assert (found["thevenin"]["unvalued"], found["thevenin"]["misses"]) == (2, {"far_delay": 0, "far_slew": 0})
    assert found["ramp"]["worst"]["far_delay"]["error"] == pytest.approx(6e-12)


def test_report_holds_each_method_and_the_shielding_table():
    text = report_markdown(STUDY, ["# Ceff"])
    assert methods_of(STUDY) == ["ramp", "thevenin", "sta dmp", "csm"]
    for method in methods_of(STUDY):
        assert f"\n| {method} | 3 | " in text
    assert "| ramp | 3 | 0 | 1 | 1 | +6.0 ps (+6.0 %) | -3.0 ps (-15.0 %) |" in text
    assert "## Error against the shielding factor" in text
    assert "| ramp | rc_line | 0 to 0.03 | 2 | 0 | 1 | +2.5 % | +6.0 % | 0 | +1.0 % | +2.0 % |" in text
    assert "| thevenin | rc_line | 0 to 0.03 | 2 | 1 | 0 | +2.0 % | +2.0 % | 0 | +0.0 % | +0.0 % |" in text
    assert "| thevenin | two_slope | 0.3 and above | 1 | 1 | 0 |  |  | 0 |  |  |" in text
    assert "thevenin no Thevenin fit (1); thevenin not converged after 20 rounds (1)" in text


def test_report_counts_two_unconverged_cases_under_one_reason(pi_library):
    rows = []
    for c2 in (20e-15, 22e-15):
        found = predict(pi_library, case("swinging", 1e-15, 5e3, c2), "rise", 50e-12)
        rows.append(study_row(f"swinging_{c2 * 1e15:.0f}", 0.5, found["ramp"], found["thevenin"]))
    assert "ramp not converged after 20 rounds (2); thevenin not converged after 20 rounds (2)" in \
        report_markdown(rows, ["# Ceff"])


@pytest.mark.parametrize("text", ['{"format": "etalonlib csm cases 1", "cases": [', None])
def test_study_of_a_garbled_or_missing_case_file_fails(tmp_path, text):
    path = tmp_path / "sg13g2_inv_2.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CaseError, match=re.escape(str(path)) + ".*(garbled JSON|cannot read)"):
        run_study([path], tmp_path / "csm", tmp_path / "play", PI_LIB)


def test_plots_write_one_figure_per_method(tmp_path):
    from etalonlib.plots import draw

    study = tmp_path / "study.json"
    study.write_text(json.dumps({"rows": STUDY}))
    written = draw(study, tmp_path / "plots")
    assert sorted(path.name for path in written) == ["ceff_csm.png", "ceff_ramp.png", "ceff_sta_dmp.png",
                                                      "ceff_thevenin.png"]
    assert all(path.read_bytes().startswith(b"\x89PNG") for path in written)

    study.write_text(json.dumps({"rows": []}))
    with pytest.raises(ValueError, match="holds no case"):
        draw(study, tmp_path / "empty")
