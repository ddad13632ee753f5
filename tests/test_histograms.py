import json
import math
import shutil
from pathlib import Path

import pytest

from etalonlib.arcs import arcs_record
from etalonlib.cli import main
from etalonlib.histograms import (DefaultRow, Entry, default_rows, histogram, largest, read_reference,
                                  report_markdown, worst, write_histograms)
from etalonlib.liberty import parse_file, set_table, table_arrays, write_file
from etalonlib.records import write_json

CASES = Path(__file__).parent / "cases" / "reference"
SMALL = CASES / "small.csv"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"
ROWS = [DefaultRow("sg13g2_xnor2_1/Y/A", "cell_rise", "B", ("!B",), (3, 10 / 3, -10.0), (4, 2.5, 10.0))]

# Errors of small.csv in file order, (own - kit) / kit in percent
SMALL_ERRORS = [2.5, -5.0, 1.0, 10.0, -2.0,
                -12.5, 1.0, 10 / 3, -5.0,
                6.0, -6.0, -1.0, 2.0,
                -6.25, 3.125, 7.5]


def write_csv(tmp_path, lines, name="reference.csv"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def row(table, own, kit, cell="sg13g2_inv_2", arc="A-Y", index="0 0"):
    return f"{cell},{arc},combinational,{table},{index},{own},{kit}"


def entry(table, error, cell="sg13g2_inv_2", arc="A-Y", index="0 0"):
    return Entry(cell, arc, "combinational", table, index, 100 + error, 100.0, error)


def one_of_each(table_rows=()):
    """One entry per table type, with extra rows for the named table."""
    rows = [entry(name, 0.5) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    return rows + list(table_rows)


def section(text, table):
    lines = text.splitlines()
    start = lines.index(f"## {table}")
    end = next((n for n in range(start + 1, len(lines)) if lines[n].startswith("## ")), len(lines))
    return lines[start + 1:end]


def bin_rows(lines):
    return [line for line in lines if " to " in line]


# READER
def test_small_reads_every_row_in_file_order():
    entries = read_reference(SMALL)
    assert len(entries) == 16
    assert entries[0] == Entry("sg13g2_inv_2", "A-Y", "combinational", "cell_rise", "0 0", 20.5, 20.0, 2.5)
    assert [entry.table for entry in entries] == (["cell_rise"] * 5 + ["cell_fall"] * 4
                                                   + ["rise_transition"] * 4 + ["fall_transition"] * 3)
    assert [entry.error_pct for entry in entries] == pytest.approx(SMALL_ERRORS, abs=1e-9)


def test_both_timing_groups_of_one_index_are_kept():
    entries = read_reference(SMALL)
    same = [entry for entry in entries if (entry.cell, entry.arc, entry.table, entry.index)
            == ("sg13g2_mux2_1", "S-X", "rise_transition", "0 0")]
    assert [entry.own_ps for entry in same] == [53.0, 47.0]


def test_error_is_own_less_kit_over_kit():
    entries = read_reference(SMALL)
    assert entries[3].own_ps == 88.0 and entries[3].kit_ps == 80.0
    assert entries[3].error_pct == pytest.approx(10.0)
    assert entries[5].error_pct == pytest.approx(-12.5)


def test_columns_are_found_by_name_in_any_order_beside_an_extra_column(tmp_path):
    path = write_csv(tmp_path, ["kit_ps,group,own_ps,index,table,timing_type,arc,cell",
                                "40,2,41,1 2,cell_fall,combinational,B-Y,sg13g2_nand2_1"])
    assert read_reference(path) == [Entry("sg13g2_nand2_1", "B-Y", "combinational", "cell_fall", "1 2",
                                          41.0, 40.0, 2.5)]


def test_a_negative_own_value_reads(tmp_path):
    path = write_csv(tmp_path, [HEADER, row("cell_rise", -2, 4)])
    assert read_reference(path)[0].error_pct == pytest.approx(-150.0)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match=r"absent\.csv: cannot read"):
        read_reference(tmp_path / "absent.csv")


def test_an_empty_file_fails(tmp_path):
    path = tmp_path / "empty.csv"
    path.write_text("")
    with pytest.raises(ValueError, match=r"empty\.csv: empty file"):
        read_reference(path)


def test_a_header_with_no_data_row_fails(tmp_path):
    path = write_csv(tmp_path, [HEADER])
    with pytest.raises(ValueError, match=r"reference\.csv: header but no data rows"):
        read_reference(path)


@pytest.mark.parametrize("column", ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"])
def test_a_header_lacking_a_column_fails(tmp_path, column):
    names = [name for name in HEADER.split(",") if name != column]
    path = write_csv(tmp_path, [",".join(names), ",".join(["1"] * len(names))])
    with pytest.raises(ValueError, match=rf"reference\.csv line 1: the header lacks {column}$"):
        read_reference(path)


def test_a_misspelt_header_fails(tmp_path):
    path = write_csv(tmp_path, ["cell,arc,timing_type,table,index,own,kit",
                                "sg13g2_inv_2,A-Y,combinational,cell_rise,0 0,20,21"])
    with pytest.raises(ValueError, match=r"line 1: the header lacks own_ps, kit_ps"):
        read_reference(path)


def test_a_header_naming_a_column_twice_fails(tmp_path):
    path = write_csv(tmp_path, [HEADER + ",kit_ps", row("cell_rise", 20, 21) + ",22"])
    with pytest.raises(ValueError, match=r"line 1: the header names kit_ps more than once"):
        read_reference(path)


@pytest.mark.parametrize("line, fields", [
    ("sg13g2_inv_2,A-Y,combinational,cell_rise,0 0,20", 6),
    ("sg13g2_inv_2,A-Y,combinational,cell_rise,0 0,20,21,22", 8),
    ("sg13g2_inv_2,A-Y,combinational,cell_rise,0,0,20,21", 8),
    ("", 0),
])
def test_a_row_with_the_wrong_number_of_fields_fails(tmp_path, line, fields):
    path = write_csv(tmp_path, [HEADER, row("cell_rise", 20, 21), line, row("cell_fall", 20, 21)])
    with pytest.raises(ValueError, match=rf"reference\.csv line 3: {fields} fields, the header has 7"):
        read_reference(path)


def test_an_unterminated_quote_fails(tmp_path):
    path = write_csv(tmp_path, [HEADER, row("cell_rise", 20, 21), 'sg13g2_inv_2,"A-Y,combinational'])
    with pytest.raises(ValueError, match=r"reference\.csv line \d+: unexpected end of data"):
        read_reference(path)


@pytest.mark.parametrize("column", ["own_ps", "kit_ps"])
@pytest.mark.parametrize("value", ["abc", "", "nan", "inf", "-inf", "1e999", "1_000", "20ps", "2..0"])
def test_a_value_that_is_not_a_finite_number_fails(tmp_path, column, value):
    own, kit = (value, 21) if column == "own_ps" else (20, value)
    path = write_csv(tmp_path, [HEADER, row("cell_rise", 20, 21), row("cell_fall", own, kit)])
    with pytest.raises(ValueError, match=rf"reference\.csv line 3: {column} '.*' is not a finite number"):
        read_reference(path)


@pytest.mark.parametrize("kit", ["0", "0.0", "-0", "-21"])
def test_a_kit_value_that_is_not_positive_fails(tmp_path, kit):
    path = write_csv(tmp_path, [HEADER, row("cell_rise", 20, 21), row("cell_fall", 20, kit)])
    with pytest.raises(ValueError, match=rf"reference\.csv line 3: kit_ps '{kit}' is not positive"):
        read_reference(path)


def test_a_small_positive_kit_value_reads(tmp_path):
    path = write_csv(tmp_path, [HEADER, row("cell_rise", 0.002, 0.001)])
    assert read_reference(path)[0].error_pct == pytest.approx(100.0)


@pytest.mark.parametrize("table", ["cell_delay", "Cell_rise", "rise_constraint", "cell_rise "])
def test_an_unknown_table_fails(tmp_path, table):
    path = write_csv(tmp_path, [HEADER, row("cell_rise", 20, 21), row(table, 20, 21)])
    with pytest.raises(ValueError, match=r"reference\.csv line 3: table .* is not one of cell_rise"):
        read_reference(path)


@pytest.mark.parametrize("column", ["cell", "arc", "index"])
def test_an_empty_name_fails(tmp_path, column):
    names = {"cell": "sg13g2_inv_2", "arc": "A-Y", "index": "0 0", column: ""}
    path = write_csv(tmp_path, [HEADER, row("cell_rise", 20, 21, **names)])
    with pytest.raises(ValueError, match=rf"reference\.csv line 2: {column} is empty"):
        read_reference(path)


# HISTOGRAM
def test_values_just_past_each_bin_edge():
    errors = [-2.5 - 1e-9, -2.5, -2.5 + 1e-9, -1e-12, 0.0, 2.5 - 1e-9, 2.5, 2.5 + 1e-9]
    assert histogram(errors) == [(-5.0, -2.5, 1), (-2.5, 0.0, 3), (0.0, 2.5, 2), (2.5, 5.0, 2)]


def test_empty_bins_between_the_ends_count_zero():
    assert histogram([12.4, -7.6]) == [(-10.0, -7.5, 1), (-7.5, -5.0, 0), (-5.0, -2.5, 0), (-2.5, 0.0, 0),
                                       (0.0, 2.5, 0), (2.5, 5.0, 0), (5.0, 7.5, 0), (7.5, 10.0, 0),
                                       (10.0, 12.5, 1)]


def test_one_value_gives_one_bin():
    assert histogram([-12.5]) == [(-12.5, -10.0, 1)]


def test_small_bins():
    assert histogram(SMALL_ERRORS[:5]) == [(-5.0, -2.5, 1), (-2.5, 0.0, 1), (0.0, 2.5, 1), (2.5, 5.0, 1),
                                           (5.0, 7.5, 0), (7.5, 10.0, 0), (10.0, 12.5, 1)]


def test_another_width():
    assert histogram([-1.0, -0.5, 1.0], width=1.0) == [(-1.0, 0.0, 2), (0.0, 1.0, 0), (1.0, 2.0, 1)]


def test_every_value_lies_inside_the_bin_it_is_counted_in():
    # The quotient can round past a whole number, as (-3 * 0.1) / 0.1 gives -3.0000000000000004
    for width in (0.1, 0.3, 2.5):
        for step in range(-40, 41):
            error = step * width
            (low, high, count), = histogram([error], width)
            assert low <= error < high and count == 1


@pytest.mark.parametrize("errors, width, message", [
    ([], 2.5, "no error to bin"),
    ([1.0, math.nan], 2.5, "not a finite number"),
    ([math.inf], 2.5, "not a finite number"),
    ([1.0], 0.0, "not a positive number"),
    ([1.0], -2.5, "not a positive number"),
])
def test_histogram_refuses_bad_input(errors, width, message):
    with pytest.raises(ValueError, match=message):
        histogram(errors, width)


# WORST ENTRY
def test_worst_is_the_largest_magnitude_in_either_order():
    small, large = entry("cell_rise", 8.0, index="0 0"), entry("cell_rise", -9.0, index="1 1")
    assert worst([small, large]) is large
    assert worst([large, small]) is large


def test_worst_tie_keeps_the_first():
    plus, minus = entry("cell_rise", 6.0, index="0 0"), entry("cell_rise", -6.0, index="0 1")
    assert worst([plus, minus]) is plus
    assert worst([minus, plus]) is minus


def test_report_worst_in_either_order(tmp_path):
    rows = [row("cell_fall", 20, 20.5), row("cell_rise", 21, 20), row("rise_transition", 20, 20),
            row("fall_transition", 20, 20)]
    bigger = row("cell_rise", 18, 20, cell="sg13g2_nor2_1", arc="B-Y", index="2 3")
    for order in ([rows[1], bigger], [bigger, rows[1]]):
        path = write_csv(tmp_path, [HEADER, rows[0], *order, *rows[2:]])
        text = report_markdown(read_reference(path), path, "abc", ROWS)
        assert section(text, "cell_rise")[3] == ("| 2 | -2.50 | sg13g2_nor2_1 | B-Y | 2 3 | 18.0000 "
                                                 "| 20.0000 | -10.00 |")


def test_report_worst_tie_keeps_the_first_row(tmp_path):
    lines = SMALL.read_text().splitlines()
    assert read_reference(SMALL)[9].own_ps == 53.0
    lines[10], lines[11] = lines[11], lines[10]
    path = write_csv(tmp_path, lines)
    text = report_markdown(read_reference(path), path, "abc", ROWS)
    assert section(text, "rise_transition")[3] == ("| 4 | +0.50 | sg13g2_mux2_1 | S-X | 0 0 | 47.0000 "
                                                   "| 50.0000 | -6.00 |")


# REPORT
def test_report_opening_lines():
    lines = report_markdown(read_reference(SMALL), "build/reference.typ.csv", "0123abcd", ROWS).splitlines()
    assert lines[0] == ("Generated by `etalonlib histograms` (make histograms) at commit 0123abcd "
                        "from build/reference.typ.csv; do not edit.")
    assert lines[1] == ("Each error is (ours − kit) / kit of one table entry in percent, and the values "
                        "come from sign-off's reference check of that build.")


def test_report_sections_in_table_order():
    text = report_markdown(read_reference(SMALL), SMALL, "abc", ROWS)
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings == ["## cell_rise", "## cell_fall", "## rise_transition", "## fall_transition",
                        "## Default groups"]


@pytest.mark.parametrize("table, summary", [
    ("cell_rise", "| 5 | +1.00 | sg13g2_inv_2 | A-Y | 1 1 | 88.0000 | 80.0000 | +10.00 |"),
    ("cell_fall", "| 4 | -2.00 | sg13g2_buf_8 | A-X | 0 0 | 35.0000 | 40.0000 | -12.50 |"),
    ("rise_transition", "| 4 | +0.50 | sg13g2_mux2_1 | S-X | 0 0 | 53.0000 | 50.0000 | +6.00 |"),
    ("fall_transition", "| 3 | +3.12 | sg13g2_nor2_1 | B-Y | 1 0 | 43.0000 | 40.0000 | +7.50 |"),
])
def test_report_counts_median_and_worst_of_small(table, summary):
    # Expected medians: cell_rise of -5, -2, 1, 2.5, 10 and cell_fall of -12.5, -5, 1, 3.33 (mean of the middle two)
    lines = section(report_markdown(read_reference(SMALL), SMALL, "abc", ROWS), table)
    assert lines[1] == ("| Entries | Median error (%) | Worst cell | Arc | Index | Own (ps) | Kit (ps) "
                        "| Worst error (%) |")
    assert lines[3] == summary


@pytest.mark.parametrize("table, bins", [
    ("cell_rise", ["| -5.0 to -2.5 | 1 | # |", "| -2.5 to 0.0 | 1 | # |", "| 0.0 to 2.5 | 1 | # |",
                   "| 2.5 to 5.0 | 1 | # |", "| 5.0 to 7.5 | 0 |  |", "| 7.5 to 10.0 | 0 |  |",
                   "| 10.0 to 12.5 | 1 | # |"]),
    ("cell_fall", ["| -12.5 to -10.0 | 1 | # |", "| -10.0 to -7.5 | 0 |  |", "| -7.5 to -5.0 | 0 |  |",
                   "| -5.0 to -2.5 | 1 | # |", "| -2.5 to 0.0 | 0 |  |", "| 0.0 to 2.5 | 1 | # |",
                   "| 2.5 to 5.0 | 1 | # |"]),
    ("rise_transition", ["| -7.5 to -5.0 | 1 | # |", "| -5.0 to -2.5 | 0 |  |", "| -2.5 to 0.0 | 1 | # |",
                         "| 0.0 to 2.5 | 1 | # |", "| 2.5 to 5.0 | 0 |  |", "| 5.0 to 7.5 | 1 | # |"]),
    ("fall_transition", ["| -7.5 to -5.0 | 1 | # |", "| -5.0 to -2.5 | 0 |  |", "| -2.5 to 0.0 | 0 |  |",
                         "| 0.0 to 2.5 | 0 |  |", "| 2.5 to 5.0 | 1 | # |", "| 5.0 to 7.5 | 0 |  |",
                         "| 7.5 to 10.0 | 1 | # |"]),
])
def test_report_histograms_of_small(table, bins):
    lines = section(report_markdown(read_reference(SMALL), SMALL, "abc", ROWS), table)
    assert "One # per entry." in lines
    assert "| Error (%) | Count | Bar |" in lines
    assert bin_rows(lines) == bins


@pytest.mark.parametrize("most, scale, longest", [
    (50, "One # per entry.", 50),
    (51, "One # per 2 entries, rounded up, so that the longest bar is at most 50 characters.", 26),
    (120, "One # per 3 entries, rounded up, so that the longest bar is at most 50 characters.", 40),
])
def test_report_bar_scale_at_fifty(most, scale, longest):
    extra = [entry("cell_fall", 1.0)] * (most - 1) + [entry("cell_fall", -3.0)]
    lines = section(report_markdown(one_of_each(extra), "reference.csv", "abc", ROWS), "cell_fall")
    assert scale in lines
    assert bin_rows(lines) == ["| -5.0 to -2.5 | 1 | # |", "| -2.5 to 0.0 | 0 |  |",
                               f"| 0.0 to 2.5 | {most} | {'#' * longest} |"]


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_report_with_a_table_type_missing_fails(table):
    entries = [entry for entry in read_reference(SMALL) if entry.table != table]
    with pytest.raises(ValueError, match=rf"small\.csv: no {table} entry"):
        report_markdown(entries, SMALL, "abc", ROWS)


def test_report_with_an_unknown_table_fails():
    with pytest.raises(ValueError, match=r"unknown table cell_delay"):
        report_markdown(one_of_each([entry("cell_delay", 1.0)]), "reference.csv", "abc", ROWS)


def test_report_without_a_default_group_row_fails():
    with pytest.raises(ValueError, match=r"small\.csv: no default group row"):
        report_markdown(read_reference(SMALL), SMALL, "abc", [])


# DEFAULT GROUPS
# The case set holds sg13g2_xnor2_1 A->Y in a kit-like Liberty on a 2 by 2 index and in our library on a
# 3 by 3 index that contains it. Our state B has the larger delays, and the kit's default copies !B.
def case_set(tmp_path):
    """A copy of the case set that a test may change."""
    folder = tmp_path / "cases"
    shutil.copytree(CASES, folder)
    return folder


def rows_of(folder, csv="defaults.csv"):
    return default_rows(read_reference(folder / csv), folder / "ours.lib", folder / "meas", folder / "arcs",
                        folder / "kit.lib")


def timing_groups(library):
    return library.group("cell", "sg13g2_xnor2_1").group("pin", "Y").groups("timing")


def edit_liberty(path, change):
    library = parse_file(path)
    change(library)
    write_file(library, path)


def kit_group(library, when):
    return next(timing for timing in timing_groups(library) if timing.get("when") == when)


def edit_meas(folder, change):
    path = folder / "meas" / "sg13g2_xnor2_1.json"
    meas = json.loads(path.read_text())
    change(meas)
    path.write_text(json.dumps(meas))


def scale_delays(state, factor):
    for edge in ("rise", "fall"):
        table = state["edges"][edge]
        table["delay"] = [[factor * value for value in row] for row in table["delay"]]


def by_table(rows):
    return {row.table: row for row in rows}


def test_rows_of_the_case_set():
    rows = rows_of(CASES)
    assert [(row.group, row.table) for row in rows] == [("sg13g2_xnor2_1/Y/A", table) for table in
                                                       ("cell_rise", "cell_fall", "rise_transition",
                                                        "fall_transition")]


def test_our_copied_state_is_named_from_the_arcs_record():
    assert {row.our_state for row in rows_of(CASES)} == {"B"}


def test_the_kit_copied_state_is_found():
    assert {row.kit_state for row in rows_of(CASES)} == {("!B",)}


def test_the_kit_copied_state_is_none_when_no_state_group_equals_the_default(tmp_path):
    folder = case_set(tmp_path)

    def change(library):
        default = next(timing for timing in timing_groups(library) if timing.get("when") is None)
        table = default.group("fall_transition")
        index_1, index_2, values = table_arrays(table)
        values[1, 1] *= 1.001
        set_table(table, index_1, index_2, values)

    edit_liberty(folder / "kit.lib", change)
    assert {row.kit_state for row in rows_of(folder)} == {()}
    text = report_markdown(read_reference(folder / "defaults.csv"), "defaults.csv", "abc", rows_of(folder))
    assert "| sg13g2_xnor2_1/Y/A | cell_rise | `B` | none | 3 |" in text


def test_the_kit_copied_state_is_found_in_either_order_of_its_state_groups(tmp_path):
    folder = case_set(tmp_path)

    def change(library):
        pin = library.group("cell", "sg13g2_xnor2_1").group("pin", "Y")
        first = kit_group(library, "B")
        pin.remove(first)
        pin.add(first)

    edit_liberty(folder / "kit.lib", change)
    order = [timing.get("when") for timing in timing_groups(parse_file(folder / "kit.lib"))]
    assert order == [None, "!B", "B"]
    assert {row.kit_state for row in rows_of(folder)} == {("!B",)}


def test_a_kit_without_a_default_group_is_named_in_the_row(tmp_path):
    folder = case_set(tmp_path)

    def change(library):
        pin = library.group("cell", "sg13g2_xnor2_1").group("pin", "Y")
        pin.remove(next(timing for timing in timing_groups(library) if timing.get("when") is None))

    edit_liberty(folder / "kit.lib", change)
    rows = rows_of(folder)
    assert {row.kit_state for row in rows} == {None}
    text = report_markdown(read_reference(folder / "defaults.csv"), "defaults.csv", "abc", rows)
    assert "| `B` | no default group in the kit | 3 |" in text


def test_signoff_columns_take_the_default_group_rows_alone():
    # cell_rise rows of A-Y: (10.5 - 10) / 10 = +5 %, (18 - 20) / 20 = -10 %, (31 - 30) / 30 = +3.33 %,
    # and the rows of A-Y@B and A-Y@!B are not the default group's
    rows = by_table(rows_of(CASES))
    assert rows["cell_rise"].signoff == pytest.approx((3, 10 / 3, -10.0))
    assert rows["fall_transition"].signoff == pytest.approx((1, -6.25, -6.25))


def test_error_against_the_kit_state_group_of_our_state():
    # Our default cell_rise at the kit's points (slew 0.02 and 0.1, load 0.001 and 0.01) is 0.0105, 0.019,
    # 0.033 and 0.040 ns, the kit's group of B holds 0.010, 0.020, 0.030 and 0.040 ns: errors of +5, -5,
    # +10 and 0 %, a median of 2.5 % and a worst of +10 %. Our fall_transition at slew 0.1 and load 0.01
    # is 0.05632 ns against the kit's 0.064 ns, -12 %, and equal elsewhere.
    rows = by_table(rows_of(CASES))
    assert rows["cell_rise"].against_kit == pytest.approx((4, 2.5, 10.0))
    assert rows["cell_fall"].against_kit == (4, 0.0, 0.0)
    assert rows["fall_transition"].against_kit == pytest.approx((4, 0.0, -12.0))


def test_report_rows_of_the_case_set():
    text = report_markdown(read_reference(CASES / "defaults.csv"), "defaults.csv", "abc", rows_of(CASES))
    lines = section(text, "Default groups")
    assert lines[-4:] == [
        "| sg13g2_xnor2_1/Y/A | cell_rise | `B` | `!B` | 3 | +3.33 | -10.00 | 4 | +2.50 | +10.00 |",
        "| sg13g2_xnor2_1/Y/A | cell_fall | `B` | `!B` | 1 | +0.00 | +0.00 | 4 | +0.00 | +0.00 |",
        "| sg13g2_xnor2_1/Y/A | rise_transition | `B` | `!B` | 1 | +5.00 | +5.00 | 4 | +0.00 | +0.00 |",
        "| sg13g2_xnor2_1/Y/A | fall_transition | `B` | `!B` | 1 | -6.25 | -6.25 | 4 | +0.00 | -12.00 |"]


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_unequal_states_in_either_order_name_the_slower(tmp_path, order):
    folder = case_set(tmp_path)

    def change(meas):
        meas["arcs"][0]["states"] = [meas["arcs"][0]["states"][k] for k in order]

    edit_meas(folder, change)
    assert {row.our_state for row in rows_of(folder)} == {"B"}


def slower_not_b(folder, order):
    """State !B measured at 1.2 times its delays, 1.08 times those of B."""

    def change(meas):
        states = meas["arcs"][0]["states"]
        scale_delays(states[0], 1.2)
        meas["arcs"][0]["states"] = [states[k] for k in order]

    edit_meas(folder, change)


def copy_not_b(library):
    default, state = (next(timing for timing in timing_groups(library) if timing.get("when") == when)
                      for when in (None, "!B"))
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        set_table(default.group(name), *table_arrays(state.group(name)))


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_a_slower_state_not_b_is_compared_with_its_own_kit_group(tmp_path, order):
    # Our default group copies !B, 0.9 times B: cell_rise of 0.00945, 0.0171, 0.0297 and 0.036 ns at the
    # kit's points, against 0.015, 0.025, 0.035 and 0.045 ns in the kit's group of !B. The errors are -37,
    # -31.6, -15.14 and -20 %, whose median is the mean of -31.6 and -20.
    folder = case_set(tmp_path)
    slower_not_b(folder, order)
    edit_liberty(folder / "ours.lib", copy_not_b)
    rows = by_table(rows_of(folder))
    assert rows["cell_rise"].our_state == "!B"
    assert rows["cell_rise"].against_kit == pytest.approx((4, -25.8, -37.0))


def test_a_default_group_that_is_not_a_copy_of_the_chosen_state_fails(tmp_path):
    folder = case_set(tmp_path)
    slower_not_b(folder, [0, 1])
    with pytest.raises(ValueError, match=r"A: the default group is not a copy of the state group '!B' that "):
        rows_of(folder)


def test_largest_in_either_order_and_the_first_on_a_tie():
    assert largest([8.0, -9.0]) == -9.0
    assert largest([-9.0, 8.0]) == -9.0
    assert largest([6.0, -6.0]) == 6.0
    assert largest([-6.0, 6.0]) == -6.0


def test_no_kit_group_of_our_state_is_said_in_the_row(tmp_path):
    folder = case_set(tmp_path)
    edit_liberty(folder / "kit.lib", lambda library: library.group("cell", "sg13g2_xnor2_1").group("pin", "Y")
                 .remove(kit_group(library, "B")))
    record = arcs_record("sg13g2_xnor2_1", ["A", "B"], ["Y"], {"Y": "!(A^B)"},
                         {"A->Y": [{"when": "!B", "sdf_cond": "B == 1'b0"}]})
    write_json(folder / "arcs" / "sg13g2_xnor2_1.json", record)

    rows = rows_of(folder)
    assert {(row.our_state, row.kit_state, row.against_kit) for row in rows} == {("B", ("!B",), None)}
    text = report_markdown(read_reference(folder / "defaults.csv"), "defaults.csv", "abc", rows)
    assert ("| sg13g2_xnor2_1/Y/A | cell_rise | `B` | `!B` | 3 | +3.33 | -10.00 "
            "| none, the kit has no group of our state | n/a | n/a |") in text


def test_a_kit_index_value_missing_from_our_index_fails(tmp_path):
    folder = case_set(tmp_path)
    path = folder / "ours.lib"
    text = path.read_text()
    assert text.count('index_2 ("0.001, 0.004, 0.01")') == 12
    path.write_text(text.replace('index_2 ("0.001, 0.004, 0.01")', 'index_2 ("0.001, 0.004, 0.011")'))
    with pytest.raises(ValueError, match=r"the kit's index_2 value 0\.01 is not in our index_2"):
        rows_of(folder)


@pytest.mark.parametrize("table", ["cell_rise", "fall_transition"])
def test_a_default_group_missing_from_the_csv_fails(tmp_path, table):
    folder = case_set(tmp_path)
    path = folder / "defaults.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if f",A-Y,combinational,{table}," not in line))
    message = rf"sg13g2_xnor2_1/Y/A: the reference CSV has no {table} entry of this default group \(arc A-Y\)"
    with pytest.raises(ValueError, match=message):
        rows_of(folder)


def test_a_kit_state_group_of_another_shape_fails(tmp_path):
    folder = case_set(tmp_path)

    def change(library):
        table = kit_group(library, "B").group("cell_rise")
        set_table(table, [0.02, 0.1], [0.001, 0.004, 0.01], [[0.01, 0.015, 0.02], [0.03, 0.035, 0.04]])

    edit_liberty(folder / "kit.lib", change)
    with pytest.raises(ValueError, match=r"when B: cell_rise is a table of another shape"):
        rows_of(folder)


def test_a_kit_table_of_one_index_fails(tmp_path):
    folder = case_set(tmp_path)
    edit_liberty(folder / "kit.lib", lambda library: set_table(kit_group(library, "!B").group("cell_fall"),
                                                               [0.02, 0.1], None, [0.014, 0.034]))
    with pytest.raises(ValueError, match=r"when !B: cell_fall has one index, not slew and load"):
        rows_of(folder)


def test_arcs_record_and_kit_that_disagree_fail(tmp_path):
    folder = case_set(tmp_path)
    edit_liberty(folder / "kit.lib", lambda library: library.group("cell", "sg13g2_xnor2_1").group("pin", "Y")
                 .remove(kit_group(library, "B")))
    with pytest.raises(ValueError, match=r"gives state \{'B': 1\} the kit's when 'B', and the kit's Liberty "
                                         r"has None"):
        rows_of(folder)


@pytest.mark.parametrize("name, change, message", [
    ("ours.lib", lambda text: text[:len(text) // 2], r"ours\.lib:\d+:\d+: "),
    ("kit.lib", lambda text: text.replace("cell_fall (delay_template) {", "cell_fall (delay_template) {{", 1),
     r"kit\.lib:\d+:\d+: "),
    ("ours.lib", lambda text: text.replace("0.0105", "nan"), r"cell_rise holds a value that is not finite"),
    ("kit.lib", lambda text: text.replace("0.012, 0.022", "0.012, fast", 1), r"not a number"),
    ("kit.lib", lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'),
     r"time_unit 1e-09 against 1e-12 in the kit's Liberty"),
    ("kit.lib", lambda text: text.replace("lower_threshold_pct_fall : 20", "lower_threshold_pct_fall : 10"),
     r"slew_lower_threshold_pct_fall 20 against 10"),
    ("kit.lib", lambda text: text.replace("sg13g2_xnor2_1", "sg13g2_xor2_1"),
     r"kit\.lib: no cell sg13g2_xnor2_1"),
    ("kit.lib", lambda text: text.replace('when : "B";', 'when : "B +";'), r"kit when 'B \+'"),
    ("meas/sg13g2_xnor2_1.json", lambda text: text[:-20], r"garbled measurements"),
    ("meas/sg13g2_xnor2_1.json", lambda text: text.replace('"related_pin": "A"', '"related_pin": "B"'),
     r"no arc of two or more states"),
    ("meas/sg13g2_xnor2_1.json", lambda text: text.replace('"B": 0', '"B": 2'),
     r"other side states"),
    ("meas/sg13g2_xnor2_1.json", lambda text: text.replace('"pins": {},', ''), r"lack 'pins'"),
    ("arcs/sg13g2_xnor2_1.json", lambda text: text.replace("!(A^B)", "(A^B)", 1),
     r"do not match its functions"),
    ("arcs/sg13g2_xnor2_1.json", lambda text: "{", r"garbled arcs file"),
    ("defaults.csv", lambda text: text.replace(",12,12", ",12,0", 1), r"kit_ps '0' is not positive"),
])
def test_a_garbled_input_fails(tmp_path, name, change, message):
    folder = case_set(tmp_path)
    path = folder / name
    path.write_text(change(path.read_text()))
    with pytest.raises(ValueError, match=message):
        rows_of(folder)


def test_a_garbled_measured_delay_fails(tmp_path):
    folder = case_set(tmp_path)
    edit_meas(folder, lambda meas: meas["arcs"][0]["states"][1]["edges"]["fall"].update(delay=[[1.0]]))
    with pytest.raises(ValueError, match=r"fall delay of state 1 is not a finite 3 by 3 table"):
        rows_of(folder)


@pytest.mark.parametrize("name", ["ours.lib", "kit.lib", "meas/sg13g2_xnor2_1.json",
                                  "arcs/sg13g2_xnor2_1.json"])
def test_a_missing_input_fails(tmp_path, name):
    folder = case_set(tmp_path)
    (folder / name).unlink()
    with pytest.raises(ValueError, match=r"cannot read"):
        rows_of(folder)


def test_a_kit_value_that_is_not_positive_fails(tmp_path):
    folder = case_set(tmp_path)
    path = folder / "kit.lib"
    path.write_text(path.read_text().replace('values ("0.02, 0.04"', 'values ("0, 0.04"', 1))
    with pytest.raises(ValueError, match=r"rise_transition: the kit's value 0 at 0\.02, 0\.001 is not "):
        rows_of(folder)


# WRITER
def write_case(report, folder=CASES):
    return write_histograms(folder / "defaults.csv", report, "abc", folder / "ours.lib", folder / "meas",
                            folder / "arcs", folder / "kit.lib")


def test_write_histograms_creates_the_folder_and_returns_the_text(tmp_path):
    report = tmp_path / "reports" / "histograms_typ.md"
    text = write_case(report)
    assert report.read_text(encoding="utf-8") == text
    assert text == report_markdown(read_reference(CASES / "defaults.csv"), CASES / "defaults.csv", "abc",
                                   rows_of(CASES))
    assert "## Default groups" in text


def test_write_histograms_with_a_table_type_missing_fails_and_leaves_no_report(tmp_path):
    folder = case_set(tmp_path)
    path = folder / "defaults.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if ",rise_transition," not in line))
    report = tmp_path / "histograms.md"
    report.write_text("old report\n")
    with pytest.raises(ValueError, match="no rise_transition entry"):
        write_case(report, folder)
    assert not report.exists()


def test_write_histograms_with_a_garbled_measurement_fails_and_leaves_no_report(tmp_path):
    folder = case_set(tmp_path)
    (folder / "meas" / "sg13g2_xnor2_1.json").write_text("{}")
    report = tmp_path / "histograms.md"
    report.write_text("old report\n")
    with pytest.raises(ValueError, match="lack 'cell'"):
        write_case(report, folder)
    assert not report.exists()


def test_write_histograms_of_a_missing_file_fails(tmp_path):
    report = tmp_path / "histograms.md"
    with pytest.raises(ValueError, match="cannot read the reference CSV"):
        write_histograms(tmp_path / "absent.csv", report, "abc", CASES / "ours.lib", CASES / "meas",
                         CASES / "arcs", CASES / "kit.lib")
    assert not report.exists()


def test_command_with_a_wrong_kit_name_fails(tmp_path, capsys):
    report = tmp_path / "histograms.md"
    status = main(["histograms", str(CASES / "defaults.csv"), "--lib", str(CASES / "ours.lib"),
                   "--meas", str(CASES / "meas"), "--arcs", str(CASES / "arcs"), "--kit", "nokit",
                   "--report", str(report)])
    assert status != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not report.exists()
