import csv
import io
import math
import re
import statistics
from pathlib import Path
from typing import NamedTuple

from etalonlib.records import read_text

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
WIDTH = 2.5  # bin width, percent
LONGEST_BAR = 50

# Python's float() also takes nan, inf and 1_000, which sign-off never writes
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class Entry(NamedTuple):
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own_ps: float
    kit_ps: float
    error_pct: float


# READER
def _number(text, name, where):
    value = float(text) if NUMBER.fullmatch(text.strip()) else math.nan
    if not math.isfinite(value):
        raise ValueError(f"{where}: {name} {text!r} is not a finite number")
    return value


def _columns(path, header):
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path} line 1: the header lacks {', '.join(missing)}")
    doubled = [name for name in COLUMNS if header.count(name) > 1]
    if doubled:
        raise ValueError(f"{path} line 1: the header names {', '.join(doubled)} more than once")
    return {name: header.index(name) for name in COLUMNS}


def _entry(fields, columns, where):
    text = {name: fields[position] for name, position in columns.items()}
    for name in ("cell", "arc", "timing_type", "index"):
        if not text[name].strip():
            raise ValueError(f"{where}: {name} is empty")
    if text["table"] not in TABLES:
        raise ValueError(f"{where}: table {text['table']!r} is not one of {', '.join(TABLES)}")

    own = _number(text["own_ps"], "own_ps", where)
    kit = _number(text["kit_ps"], "kit_ps", where)
    if kit <= 0:
        raise ValueError(f"{where}: kit_ps {text['kit_ps']!r} is not positive, so it has no relative error")
    return Entry(text["cell"], text["arc"], text["timing_type"], text["table"], text["index"],
                 own, kit, 100 * (own - kit) / kit)


def read_reference(path):
    """Entries of sign-off's reference CSV in file order, one per row."""
    text = read_text(path, "the reference CSV")
    reader = csv.reader(io.StringIO(text, newline=""), strict=True)
    entries = []
    try:
        header = next(reader, None)
        if header is None:
            raise ValueError(f"{path}: empty file, no header")
        columns = _columns(path, header)
        for fields in reader:
            where = f"{path} line {reader.line_num}"
            if len(fields) != len(header):
                raise ValueError(f"{where}: {len(fields)} fields, the header has {len(header)}")
            entries.append(_entry(fields, columns, where))
    except csv.Error as error:
        raise ValueError(f"{path} line {reader.line_num}: {error}") from error
    if not entries:
        raise ValueError(f"{path}: header but no data rows")
    return entries


# HISTOGRAM
def histogram(errors, width=WIDTH):
    """(low, high, count) of every bin from the lowest occupied one to the highest."""
    if not math.isfinite(width) or width <= 0:
        raise ValueError(f"bin width {width!r} is not a positive number")
    if not errors:
        raise ValueError("no error to bin")

    counts = {}
    for error in errors:
        if not math.isfinite(error):
            raise ValueError(f"error {error!r} is not a finite number")

        # The quotient can round across an edge, so the bin is checked against the edges it reports
        k = math.floor(error / width)
        if error < k * width:
            k -= 1
        elif error >= (k + 1) * width:
            k += 1
        counts[k] = counts.get(k, 0) + 1
    return [(k * width, (k + 1) * width, counts.get(k, 0)) for k in range(min(counts), max(counts) + 1)]


# REPORT
def worst(entries):
    """Entry of the largest |error|; a tie keeps the first."""
    found = entries[0]
    for entry in entries[1:]:
        if abs(entry.error_pct) > abs(found.error_pct):
            found = entry
    return found


def _section(table, entries):
    errors = [entry.error_pct for entry in entries]
    top = worst(entries)
    bins = histogram(errors)
    most = max(count for _, _, count in bins)
    per_mark = 1 if most <= LONGEST_BAR else math.ceil(most / LONGEST_BAR)

    lines = [f"## {table}", "",
             "| Entries | Median error (%) | Worst cell | Arc | Index | Own (ps) | Kit (ps) | Worst error (%) |",
             "|---|---|---|---|---|---|---|---|",
             f"| {len(entries)} | {statistics.median(errors):+.2f} | {top.cell} | {top.arc} | {top.index} "
             f"| {top.own_ps:.4f} | {top.kit_ps:.4f} | {top.error_pct:+.2f} |", ""]
    if per_mark == 1:
        lines.append("One # per entry.")
    else:
        lines.append(f"One # per {per_mark} entries, rounded up, so that the longest bar is at most "
                     f"{LONGEST_BAR} characters.")
    lines += ["", "| Error (%) | Count | Bar |", "|---|---|---|"]
    for low, high, count in bins:
        lines.append(f"| {low:.1f} to {high:.1f} | {count} | {'#' * math.ceil(count / per_mark)} |")
    return lines


def report_markdown(entries, source, commit):
    unknown = sorted({entry.table for entry in entries} - set(TABLES))
    if unknown:
        raise ValueError(f"{source}: entries of unknown table {', '.join(unknown)}")
    lines = [f"Generated by `etalonlib histograms` (make histograms) at commit {commit} from {source}; "
             "do not edit.",
             "Each error is (ours − kit) / kit of one table entry in percent, and the values come from "
             "sign-off's reference check of that build.",
             "A bin holds the errors from its lower edge up to, not including, its upper edge."]
    for table in TABLES:
        group = [entry for entry in entries if entry.table == table]
        if not group:
            raise ValueError(f"{source}: no {table} entry, so the report would leave the table out")
        lines += [""] + _section(table, group)
    return "\n".join(lines) + "\n"


def write_histograms(csv_path, report_path, commit):
    report_path = Path(report_path)

    # A failed run removes the old report, so that it is not read as the result of this one
    try:
        text = report_markdown(read_reference(csv_path), csv_path, commit)
    except ValueError:
        if report_path.resolve() != Path(csv_path).resolve():
            report_path.unlink(missing_ok=True)
        raise
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(text, encoding="utf-8")
    return text
