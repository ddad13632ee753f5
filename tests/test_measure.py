import pytest

from etalonlib.kit import KitError, cut_netlist
from etalonlib.measure.capacitance import check_pincap, measure_pins
from etalonlib.measure.nldm import Thresholds, ramp_time, run_delay_points, transition_value
from etalonlib.measure.truth import check_truth
from etalonlib.spice import Deck, SpiceError, run_batch

# An ideal buffer, so that the output is the input ramp itself.
IDEAL_BUFFER = """* ideal buffer for the derate test
.subckt ideal_buf Y A VDD VSS
e1 Y VSS A VSS 1
.ends
"""


def thresholds(lower, upper, derate):
    return Thresholds(vdd=1.2, input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                      lower_rise=lower, upper_rise=upper, lower_fall=lower, upper_fall=upper,
                      derate=derate)


# DEFINITIONS
def test_ramp_time_and_table_value():
    assert ramp_time(600e-12, 1.0, 0.2, 0.8) == pytest.approx(1e-9)
    assert ramp_time(400e-12, 0.5, 0.3, 0.7) == pytest.approx(500e-12)
    times = {0.2: 1.0e-9, 0.8: 1.6e-9}
    assert transition_value(times, "rise", 0.2, 0.8, 1.0) == pytest.approx(600e-12)
    falling = {0.8: 1.0e-9, 0.2: 1.6e-9}
    assert transition_value(falling, "fall", 0.2, 0.8, 1.0) == pytest.approx(600e-12)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_derate_on_a_simulated_linear_ramp(kit, tmp_path, edge):
    netlist = tmp_path / "ideal_buf.sp"
    netlist.write_text(IDEAL_BUFFER)
    slew = 300e-12
    results = {}
    for label, (lower, upper, derate) in {"30-70 derate 0.5": (0.3, 0.7, 0.5),
                                          "10-90 derate 1": (0.1, 0.9, 1.0)}.items():
        request = dict(cell="ideal_buf", netlist_text=IDEAL_BUFFER, netlist_path=str(netlist),
                       related_pin="A", pin="Y", outputs=["Y"], side={}, input_edge=edge,
                       output_edge=edge, slew=slew, loads=[1e-15])
        points, _ = run_delay_points([request], tmp_path / label.replace(" ", "_"),
                                     thresholds(lower, upper, derate), jobs=1)
        results[label] = points[0][0]
    assert results["30-70 derate 0.5"]["transition"] == pytest.approx(results["10-90 derate 1"]["transition"],
                                                                      rel=2e-3)
    assert results["10-90 derate 1"]["transition"] == pytest.approx(slew, rel=2e-3)
    assert abs(results["10-90 derate 1"]["delay"]) < 0.5e-12


# An ideal buffer behind 10 kohm, so that the load sets how long the output takes to settle.
SLOW_BUFFER = """* ideal buffer with an output resistance for the settling tests
.subckt slow_buf Y A VDD VSS
e1 n VSS A VSS 1
r1 n Y 10k
.ends
"""


def slow_request(tmp_path, load):
    netlist = tmp_path / "slow_buf.sp"
    netlist.write_text(SLOW_BUFFER)
    return dict(cell="slow_buf", netlist_text=SLOW_BUFFER, netlist_path=str(netlist), related_pin="A",
                pin="Y", outputs=["Y"], side={}, input_edge="rise", output_edge="rise", slew=50e-12,
                loads=[load])


def test_unsettled_output_gets_a_longer_window(kit, tmp_path):
    # 10 kohm and 0.2 pF settle to 0.1 % in about 14 ns, past the first 10 ns window.
    points, decks = run_delay_points([slow_request(tmp_path, 0.2e-12)], tmp_path / "runs",
                                     thresholds(0.2, 0.8, 1.0), jobs=1)
    assert decks == 2
    assert points[0][0]["delay"] == pytest.approx(0.2e-12 * 10e3 * 0.693, rel=0.02)


def test_output_that_never_settles_fails(kit, tmp_path):
    # 10 kohm and 1 pF need about 70 ns, past the third window of 40 ns.
    with pytest.raises(SpiceError, match="not within 0.1 %"):
        run_delay_points([slow_request(tmp_path, 1e-12)], tmp_path / "runs", thresholds(0.2, 0.8, 1.0),
                         jobs=1)


def test_failed_measure_names_its_run_folder(kit, tmp_path):
    deck = Deck(name="broken", expect=["never"], text="* no measure\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n")
    with pytest.raises(SpiceError, match="broken.*never"):
        run_batch([deck], tmp_path, jobs=1)


def test_ngspice_error_fails(kit, tmp_path):
    deck = Deck(name="garbled", expect=["x"], text="* garbled\nx1 a b nosuchsubckt\n.tran 1p 1n\n.end\n")
    with pytest.raises(SpiceError, match="garbled"):
        run_batch([deck], tmp_path, jobs=1)


# TRUTH TABLE
def test_truth_table_of_inv_2(cut_inv_2, tmp_path):
    table = check_truth("sg13g2_inv_2", cut_inv_2.read_text(), str(cut_inv_2), ["A"], {"Y": "!(A)"},
                        1.2, tmp_path)
    assert [row["outputs"]["Y"]["logic"] for row in table] == [1, 0]


def test_truth_table_stops_a_wrong_function(cut_inv_2, tmp_path):
    with pytest.raises(KitError, match="sg13g2_inv_2: Y"):
        check_truth("sg13g2_inv_2", cut_inv_2.read_text(), str(cut_inv_2), ["A"], {"Y": "A"}, 1.2, tmp_path)


# PIN CAPACITANCE
@pytest.fixture(scope="module")
def inv_2_pins(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("pincap")
    netlist = folder / "sg13g2_inv_2.sp"
    netlist.write_text(cut_netlist(kit["spice"], "sg13g2_inv_2"))
    return measure_pins("sg13g2_inv_2", netlist.read_text(), str(netlist), {"A": [{}]}, ["Y"], 1.2,
                        folder / "runs", jobs=2)["A"][0]


def test_inv_2_pin_capacitance_against_quasi_static_charge(inv_2_pins):
    for edge in ("rise", "fall"):
        assert inv_2_pins[edge] == pytest.approx(inv_2_pins["quasi_static"], rel=0.05)
    # The design review measured 6.72 fF by both methods.
    assert inv_2_pins["quasi_static"] == pytest.approx(6.72e-15, rel=0.02)


def test_inv_2_pin_capacitance_against_gate_area(inv_2_pins):
    # Hand calculation: oxide capacitance times gate area, channel only, from the kit's
    # netlist (W 1.48 um and 2.24 um, L 0.13 um) and the PSP toxo of mos_tt (2.2404 nm nMOS,
    # 1.9704 nm pMOS). Overlap and Miller charge add about as much as partial inversion removes.
    epsilon_ox = 3.9 * 8.854e-12
    gate = epsilon_ox / 2.2404e-9 * 1.48e-6 * 0.13e-6 + epsilon_ox / 1.9704e-9 * 2.24e-6 * 0.13e-6
    assert gate == pytest.approx(8.06e-15, rel=0.01)
    ratio = inv_2_pins["rise"] / gate
    assert 1 / 1.5 < ratio < 1.5


def meas(cell, pins):
    return {"cell": cell, "pins": pins}


def state(rise, fall, quasi_static):
    return {"side": {}, "rise": rise, "fall": fall, "quasi_static": quasi_static}


def test_pincap_check_bound():
    inside = check_pincap([meas("c", {"A": [state(1.049, 1.0, 1.0)]})])
    assert inside[0]["pass"]
    past = check_pincap([meas("c", {"A": [state(1.051, 1.0, 1.0)]})])
    assert not past[0]["pass"]
    below = check_pincap([meas("c", {"A": [state(1.0, 0.949, 1.0)]})])
    assert not below[0]["pass"]


def test_pincap_check_picks_the_worst_in_both_orders():
    first = check_pincap([meas("c", {"A": [state(1.08, 1.02, 1.0)]})])[0]
    second = check_pincap([meas("c", {"A": [state(1.02, 1.08, 1.0)]})])[0]
    assert (first["worst"], first["error"]) == ("rise", pytest.approx(0.08))
    assert (second["worst"], second["error"]) == ("fall", pytest.approx(0.08))
    assert not first["pass"] and not second["pass"]


def test_pincap_check_halved_value_fails():
    assert not check_pincap([meas("c", {"A": [state(3.36e-15, 3.36e-15, 6.72e-15)]})])[0]["pass"]


@pytest.mark.parametrize("pins", [{}, {"A": [{"side": {}, "rise": 1.0, "fall": 1.0}]},
                                  {"A": [state("x", 1.0, 1.0)]}, {"A": [state(1.0, 1.0, 0.0)]}])
def test_pincap_check_missing_or_garbled_input_fails(pins):
    with pytest.raises(ValueError):
        check_pincap([meas("c", pins)])
