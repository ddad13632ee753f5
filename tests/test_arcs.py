import json

import pytest

from etalonlib.arcs import (
    arcs_record, find_arcs, groups_for, input_edge, load_arcs, output_edge, parse_function,
    record_arcs, sdf_cond_text, sense_in_state, side_states, when_text,
)

# CELLS OF THE LIBRARY

CELLS = {
    "sg13g2_inv_2": (["A"], "Y", "!(A)"),
    "sg13g2_buf_8": (["A"], "X", "A"),
    "sg13g2_nand2_1": (["A", "B"], "Y", "!(A*B)"),
    "sg13g2_nor2_1": (["A", "B"], "Y", "!(A+B)"),
    "sg13g2_nand4_1": (["A", "B", "C", "D"], "Y", "!(A*B*C*D)"),
    "sg13g2_a21oi_1": (["A1", "A2", "B1"], "Y", "!((A1*A2)+B1)"),
    "sg13g2_mux2_1": (["A0", "A1", "S"], "X", "(!S*A0)+(S*A1)"),
    "sg13g2_xnor2_1": (["A", "B"], "Y", "!(A^B)"),
}

EXPECTED = {
    "sg13g2_inv_2": [("A", 1, "negative_unate")],
    "sg13g2_buf_8": [("A", 1, "positive_unate")],
    "sg13g2_nand2_1": [("A", 1, "negative_unate"), ("B", 1, "negative_unate")],
    "sg13g2_nor2_1": [("A", 1, "negative_unate"), ("B", 1, "negative_unate")],
    "sg13g2_nand4_1": [(pin, 1, "negative_unate") for pin in "ABCD"],
    "sg13g2_a21oi_1": [("A1", 1, "negative_unate"), ("A2", 1, "negative_unate"),
                       ("B1", 3, "negative_unate")],
    "sg13g2_mux2_1": [("A0", 2, "positive_unate"), ("A1", 2, "positive_unate"),
                      ("S", 2, "non_unate")],
    "sg13g2_xnor2_1": [("A", 2, "non_unate"), ("B", 2, "non_unate")],
}

STATE_EDGES = {"sg13g2_inv_2": 2, "sg13g2_buf_8": 2, "sg13g2_nand2_1": 4, "sg13g2_nor2_1": 4,
               "sg13g2_nand4_1": 8, "sg13g2_a21oi_1": 10, "sg13g2_mux2_1": 12,
               "sg13g2_xnor2_1": 8}


def cell_arcs(cell):
    inputs, output, function = CELLS[cell]
    return find_arcs({output: function}, inputs)


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_arcs_of_each_cell(cell):
    arcs = cell_arcs(cell)
    found = [(arc.related_pin, len(arc.states), arc.timing_sense) for arc in arcs]
    assert found == EXPECTED[cell]
    assert all(arc.pin == CELLS[cell][1] for arc in arcs)


# FUNCTION PARSER

@pytest.mark.parametrize("text, table", [
    ("!(A)", {(0,): 1, (1,): 0}),
    ("(A^B)", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("!(A+!B_N)", {(0, 0): 0, (0, 1): 1, (1, 0): 0, (1, 1): 0}),
    ("A B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A&B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A|B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
    ("A'+B", {(0, 0): 1, (0, 1): 1, (1, 0): 0, (1, 1): 1}),
])
def test_parse_truth_tables(text, table):
    expr = parse_function(text)
    names = sorted(expr.variables())
    for values, out in table.items():
        assert expr.evaluate(dict(zip(names, values))) == out, (text, values)


def test_precedence():
    # AND over XOR over OR
    expr = parse_function("A+B^C*D")
    for number in range(16):
        a, b, c, d = ((number >> shift) & 1 for shift in (3, 2, 1, 0))
        assert expr.evaluate({"A": a, "B": b, "C": c, "D": d}) == a | (b ^ (c & d))

    assert parse_function("!A*B").evaluate({"A": 0, "B": 0}) == 0
    assert parse_function("1*A+0").evaluate({"A": 1}) == 1
    assert parse_function("((A1*A2)+B1)").variables() == {"A1", "A2", "B1"}


@pytest.mark.parametrize("text, position", [
    ("!(A*B", 5),
    ("A+", 2),
    ("A*)B", 2),
    ("A # B", 2),
    ("A+2", 2),
    ("", 0),
])
def test_garbled_function(text, position):
    with pytest.raises(ValueError, match=rf"at position {position}\b") as info:
        parse_function(text)
    assert repr(text) in str(info.value)


# SIDE STATES AND SENSES

def test_side_states_in_counting_order():
    expr = parse_function("!((A1*A2)+B1)")
    assert side_states(expr, ["A1", "A2", "B1"], "B1") == [
        {"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert side_states(expr, ["A1", "A2", "B1"], "A1") == [{"A2": 1, "B1": 0}]


def test_senses_of_non_unate_arcs():
    mux = parse_function("(!S*A0)+(S*A1)")
    assert sense_in_state(mux, "S", {"A0": 0, "A1": 1}) == "positive_unate"
    assert sense_in_state(mux, "S", {"A0": 1, "A1": 0}) == "negative_unate"

    xnor = parse_function("!(A^B)")
    assert sense_in_state(xnor, "A", {"B": 0}) == "negative_unate"
    assert sense_in_state(xnor, "A", {"B": 1}) == "positive_unate"

    with pytest.raises(ValueError):
        sense_in_state(mux, "S", {"A0": 1, "A1": 1})


def test_pin_without_effect_has_no_arc():
    arcs = find_arcs({"Y": "!(A)"}, ["A", "B"])
    assert [arc.related_pin for arc in arcs] == ["A"]


def test_function_with_unknown_pin():
    with pytest.raises(ValueError, match="not inputs"):
        find_arcs({"Y": "!(A*C)"}, ["A", "B"])


def test_edges():
    assert output_edge("negative_unate", "rise") == "fall"
    assert output_edge("positive_unate", "fall") == "fall"
    assert input_edge("negative_unate", "fall") == "rise"
    assert input_edge("positive_unate", "rise") == "rise"
    with pytest.raises(ValueError):
        output_edge("non_unate", "rise")
    with pytest.raises(ValueError):
        input_edge("negative_unate", "high")


# WHEN AND SDF_COND

def test_when_and_sdf_cond_text():
    inputs = ["A1", "A2", "B1"]
    assert when_text({"B1": 0}, inputs) == "!B1"
    assert when_text({"B1": 1}, inputs) == "B1"
    assert when_text({"A2": 1, "A1": 0}, inputs) == "(!A1 * A2)"
    assert sdf_cond_text({"B1": 0}, inputs) == "B1 == 1'b0"
    assert sdf_cond_text({"A2": 1, "A1": 0}, inputs) == "A1 == 1'b0 && A2 == 1'b1"
    with pytest.raises(ValueError):
        when_text({}, inputs)
    with pytest.raises(ValueError):
        sdf_cond_text({"C": 1}, inputs)


# TIMING GROUPS

def test_groups_one_state():
    (arc,) = cell_arcs("sg13g2_inv_2")
    assert groups_for(arc) == [{"kind": "single", "when": None, "sdf_cond": None,
                                "timing_sense": "negative_unate", "states": [0]}]


def test_groups_several_states_one_sense():
    b1 = cell_arcs("sg13g2_a21oi_1")[2]
    groups = groups_for(b1)
    assert [group["when"] for group in groups] == ["(!A1 * !A2)", "(!A1 * A2)", "(A1 * !A2)", None]
    assert groups[1]["sdf_cond"] == "A1 == 1'b0 && A2 == 1'b1"
    assert [group["kind"] for group in groups] == ["state", "state", "state", "default"]
    assert {group["timing_sense"] for group in groups} == {"negative_unate"}
    assert groups[-1]["states"] == [0, 1, 2]


def test_groups_both_senses():
    select = cell_arcs("sg13g2_mux2_1")[2]
    groups = groups_for(select)
    assert [(group["when"], group["timing_sense"]) for group in groups] == [
        ("(!A0 * A1)", "positive_unate"), ("(A0 * !A1)", "negative_unate"), (None, "non_unate")]
    assert groups[0]["sdf_cond"] == "A0 == 1'b0 && A1 == 1'b1"

    a = cell_arcs("sg13g2_xnor2_1")[0]
    assert [(group["when"], group["sdf_cond"], group["timing_sense"]) for group in groups_for(a)] == [
        ("!B", "B == 1'b0", "negative_unate"), ("B", "B == 1'b1", "positive_unate"),
        (None, None, "non_unate")]


# ARCS RECORD

@pytest.mark.parametrize("cell", sorted(CELLS))
def test_record_round_trip(cell, tmp_path):
    inputs, output, function = CELLS[cell]
    record = arcs_record(cell, inputs, [output], {output: function})
    path = tmp_path / f"{cell}.json"
    path.write_text(json.dumps(record, indent=2))

    loaded = load_arcs(path)
    assert loaded == record
    assert sum(len(state["edges"]) for arc in loaded["arcs"] for state in arc["states"]) == STATE_EDGES[cell]
    assert record_arcs(loaded) == cell_arcs(cell)


def test_record_contents():
    record = arcs_record("sg13g2_a21oi_1", ["A1", "A2", "B1"], ["Y"], {"Y": "!((A1*A2)+B1)"})
    a1 = record["arcs"][0]
    assert a1["pin"] == "Y" and a1["related_pin"] == "A1"
    assert a1["states"][0] == {
        "side": {"A2": 1, "B1": 0}, "sense": "negative_unate",
        "when": "(A2 * !B1)", "sdf_cond": "A2 == 1'b1 && B1 == 1'b0", "spelling": "etalonlib",
        "edges": [{"output_edge": "rise", "input_edge": "fall"},
                  {"output_edge": "fall", "input_edge": "rise"}]}

    inv = arcs_record("sg13g2_inv_2", ["A"], ["Y"], {"Y": "!(A)"})
    assert inv["arcs"][0]["states"][0]["when"] is None


def test_record_needs_every_output_function():
    with pytest.raises(ValueError, match="no function"):
        arcs_record("sg13g2_inv_2", ["A"], ["Y"], {})


def test_load_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        load_arcs(tmp_path / "sg13g2_inv_2.json")


def test_load_garbled_file(tmp_path):
    path = tmp_path / "sg13g2_inv_2.json"
    path.write_text('{"cell": "sg13g2_inv_2", "inputs": ["A"')
    with pytest.raises(ValueError, match="garbled"):
        load_arcs(path)


def test_load_record_that_disagrees_with_function(tmp_path):
    record = arcs_record("sg13g2_xnor2_1", ["A", "B"], ["Y"], {"Y": "!(A^B)"})
    record["arcs"][0]["states"][0]["when"] = "B"
    path = tmp_path / "sg13g2_xnor2_1.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="do not match"):
        load_arcs(path)

    del record["functions"]
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="lacks 'functions'"):
        load_arcs(path)


# KIT SPELLING

XNOR_KIT = {"A->Y": [{"when": "B", "sdf_cond": "(B == 1'b1)"}, {"when": "!B", "sdf_cond": "(B == 1'b0)"}],
            "B->Y": [{"when": "!A", "sdf_cond": None}]}


def test_kit_spelling_is_kept_for_its_state():
    record = arcs_record("sg13g2_xnor2_1", ["A", "B"], ["Y"], {"Y": "!(A^B)"}, XNOR_KIT)
    a, b = record["arcs"]
    assert [(state["side"], state["when"], state["sdf_cond"], state["spelling"]) for state in a["states"]] == [
        ({"B": 0}, "!B", "(B == 1'b0)", "kit"), ({"B": 1}, "B", "(B == 1'b1)", "kit")]

    # A kit group without sdf_cond keeps its when, and a state the kit lacks gets our text
    assert [(state["when"], state["sdf_cond"], state["spelling"]) for state in b["states"]] == [
        ("!A", "A == 1'b0", "kit"), ("A", "A == 1'b1", "etalonlib")]
    groups = groups_for(record_arcs(record)[0])
    assert [(group["when"], group["sdf_cond"]) for group in groups] == [
        ("!B", "(B == 1'b0)"), ("B", "(B == 1'b1)"), (None, None)]


def test_kit_spelling_of_two_literals():
    kit = {"B1->Y": [{"when": "(A1 * !A2)", "sdf_cond": "(A1 == 1'b1 && A2 == 1'b0)"},
                     {"when": "!A1&A2", "sdf_cond": None},
                     {"when": "A1", "sdf_cond": "A1 == 1'b1"}]}
    record = arcs_record("sg13g2_a21oi_1", ["A1", "A2", "B1"], ["Y"], {"Y": "!((A1*A2)+B1)"}, kit)
    b1 = record["arcs"][2]
    assert [(state["when"], state["sdf_cond"]) for state in b1["states"]] == [
        ("(!A1 * !A2)", "A1 == 1'b0 && A2 == 1'b0"), ("!A1&A2", "A1 == 1'b0 && A2 == 1'b1"),
        ("(A1 * !A2)", "(A1 == 1'b1 && A2 == 1'b0)")]


def test_kit_when_on_the_related_pin_or_on_no_state_is_passed_over():
    kit = {"A->Y": [{"when": "A&B", "sdf_cond": None}, {"when": "B&!B", "sdf_cond": None}]}
    record = arcs_record("sg13g2_xnor2_1", ["A", "B"], ["Y"], {"Y": "!(A^B)"}, kit)
    assert [state["spelling"] for state in record["arcs"][0]["states"]] == ["etalonlib", "etalonlib"]


def test_single_state_arc_takes_no_kit_spelling():
    kit = {"A->Y": [{"when": "B", "sdf_cond": "(B == 1'b1)"}]}
    record = arcs_record("sg13g2_nand2_1", ["A", "B"], ["Y"], {"Y": "!(A*B)"}, kit)
    assert record["arcs"][0]["states"][0]["when"] == "B"
    assert record["arcs"][0]["states"][0]["sdf_cond"] == "B == 1'b1"
    assert groups_for(record_arcs(record)[0])[0]["when"] is None


@pytest.mark.parametrize("kit, message", [
    ({"A->Y": [{"when": "B", "sdf_cond": None}, {"when": "(B)", "sdf_cond": None}]}, "2 timing groups"),
    ({"A->Y": [{"when": "B +", "sdf_cond": None}]}, "bad function"),
    ({"A->Y": [{"when": "C", "sdf_cond": None}]}, "not inputs"),
    ({"A->Y": [{"sdf_cond": "B == 1'b1"}]}, "no when text"),
    ({"A->Y": [{"when": "B", "sdf_cond": 1}]}, "not text"),
    ({"A->Y": {"when": "B"}}, "not a list"),
])
def test_garbled_kit_spelling_fails(kit, message):
    with pytest.raises(ValueError, match=message):
        arcs_record("sg13g2_xnor2_1", ["A", "B"], ["Y"], {"Y": "!(A^B)"}, kit)


def test_load_checks_the_stored_kit_spelling(tmp_path):
    record = arcs_record("sg13g2_xnor2_1", ["A", "B"], ["Y"], {"Y": "!(A^B)"}, XNOR_KIT)
    path = tmp_path / "sg13g2_xnor2_1.json"
    path.write_text(json.dumps(record))
    assert load_arcs(path) == record

    record["arcs"][0]["states"][1]["when"] = "!B"
    path.write_text(json.dumps(record))
    with pytest.raises(ValueError, match="do not match"):
        load_arcs(path)
