import math
from pathlib import Path

import pytest

from etalonlib.histograms import Entry, histogram, read_reference, report_markdown, worst, write_histograms

SMALL = Path(__file__).parent / "cases" / "reference" / "small.csv"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"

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
        text = report_markdown(read_reference(path), path, "abc")
        assert section(text, "cell_rise")[3] == ("| 2 | -2.50 | sg13g2_nor2_1 | B-Y | 2 3 | 18.0000 "
                                                 "| 20.0000 | -10.00 |")


def test_report_worst_tie_keeps_the_first_row(tmp_path):
    lines = SMALL.read_text().splitlines()
    assert read_reference(SMALL)[9].own_ps == 53.0
    lines[10], lines[11] = lines[11], lines[10]
    path = write_csv(tmp_path, lines)
    text = report_markdown(read_reference(path), path, "abc")
    assert section(text, "rise_transition")[3] == ("| 4 | +0.50 | sg13g2_mux2_1 | S-X | 0 0 | 47.0000 "
                                                   "| 50.0000 | -6.00 |")


# REPORT
def test_report_opening_lines():
    lines = report_markdown(read_reference(SMALL), "build/reference.typ.csv", "0123abcd").splitlines()
    assert lines[0] == ("Generated by `etalonlib histograms` (make histograms) at commit 0123abcd "
                        "from build/reference.typ.csv; do not edit.")
    assert lines[1] == ("Each error is (ours − kit) / kit of one table entry in percent, and the values "
                        "come from sign-off's reference check of that build.")


def test_report_sections_in_table_order():
    text = report_markdown(read_reference(SMALL), SMALL, "abc")
    headings = [line for line in text.splitlines() if line.startswith("## ")]
    assert headings == ["## cell_rise", "## cell_fall", "## rise_transition", "## fall_transition"]


@pytest.mark.parametrize("table, summary", [
    ("cell_rise", "| 5 | +1.00 | sg13g2_inv_2 | A-Y | 1 1 | 88.0000 | 80.0000 | +10.00 |"),
    ("cell_fall", "| 4 | -2.00 | sg13g2_buf_8 | A-X | 0 0 | 35.0000 | 40.0000 | -12.50 |"),
    ("rise_transition", "| 4 | +0.50 | sg13g2_mux2_1 | S-X | 0 0 | 53.0000 | 50.0000 | +6.00 |"),
    ("fall_transition", "| 3 | +3.12 | sg13g2_nor2_1 | B-Y | 1 0 | 43.0000 | 40.0000 | +7.50 |"),
])
def test_report_counts_median_and_worst_of_small(table, summary):
    # Expected medians: cell_rise of -5, -2, 1, 2.5, 10 and cell_fall of -12.5, -5, 1, 3.33 (mean of the middle two)
    lines = section(report_markdown(read_reference(SMALL), SMALL, "abc"), table)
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
    lines = section(report_markdown(read_reference(SMALL), SMALL, "abc"), table)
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
    lines = section(report_markdown(one_of_each(extra), "reference.csv", "abc"), "cell_fall")
    assert scale in lines
    assert bin_rows(lines) == ["| -5.0 to -2.5 | 1 | # |", "| -2.5 to 0.0 | 0 |  |",
                               f"| 0.0 to 2.5 | {most} | {'#' * longest} |"]


@pytest.mark.parametrize("table", ["cell_rise", "cell_fall", "rise_transition", "fall_transition"])
def test_report_with_a_table_type_missing_fails(table):
    entries = [entry for entry in read_reference(SMALL) if entry.table != table]
    with pytest.raises(ValueError, match=rf"small\.csv: no {table} entry"):
        report_markdown(entries, SMALL, "abc")


def test_report_with_an_unknown_table_fails():
    with pytest.raises(ValueError, match=r"unknown table cell_delay"):
        report_markdown(one_of_each([entry("cell_delay", 1.0)]), "reference.csv", "abc")


# WRITER
def test_write_histograms_creates_the_folder_and_returns_the_text(tmp_path):
    report = tmp_path / "reports" / "histograms_typ.md"
    text = write_histograms(SMALL, report, "abc")
    assert report.read_text(encoding="utf-8") == text
    assert text == report_markdown(read_reference(SMALL), SMALL, "abc")


def test_write_histograms_with_a_table_type_missing_fails_and_leaves_no_report(tmp_path):
    lines = [line for line in SMALL.read_text().splitlines() if ",fall_transition," not in line]
    path = write_csv(tmp_path, lines)
    report = tmp_path / "histograms.md"
    report.write_text("old report\n")
    with pytest.raises(ValueError, match="no fall_transition entry"):
        write_histograms(path, report, "abc")
    assert not report.exists()


def test_write_histograms_of_a_missing_file_fails(tmp_path):
    report = tmp_path / "histograms.md"
    with pytest.raises(ValueError, match="cannot read the reference CSV"):
        write_histograms(tmp_path / "absent.csv", report, "abc")
    assert not report.exists()
