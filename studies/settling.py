"""Settling time of every delay deck of a build against the method's window.

Runs each delay deck of build/runs (measure and unseen) again with twice its window, at least 2 ns
past the ramp, and measures when each output last enters the 0.1 % band around its rail. A deck
that was repeated is run from its last window. Writes, per cell and run kind, the largest settling
time in kit transitions after the output's 50 % crossing and in ps after the ramp, and counts the
outputs that settle after the method's window.
Run from the project root after `make check`:

    .venv/bin/python studies/settling.py --build build --report doc/reports/settling.md
"""
import argparse
import re
from pathlib import Path

from etalonlib.kit import CORNERS, kit_table, load_header
from etalonlib.measure.nldm import SETTLE_SHARE, T_START, Thresholds
from etalonlib.measure.window import FLOOR, MARGIN, kit_points, plan_run
from etalonlib.reports import commit_label, write_report
from etalonlib.spice import Deck, run_batch

TITLE = re.compile(r"^\* etalonlib delay (\S+) (\S+) to (\S+) (\S+) input (rise|fall) slew (\S+)$", re.M)
OUTPUT_EDGE = re.compile(r"^\.meas tran t\d+_0 when v\(o_0\)=\S+ (rise|fall)=1$", re.M)
LOAD = re.compile(r"^cload_(\d+) \S+ 0 (\S+)$", re.M)
TRAN = re.compile(r"^\.tran (\S+) (\S+) 0 (\S+)$", re.M)
AT = re.compile(r"at=\S+")
WINDOW = re.compile(r"^(.+)_window(\d+)$")


def last_windows(paths):
    """The deck of each request's last settling window, which holds the longest run."""
    last = {}
    for path in paths:
        folder = path.parent
        match = WINDOW.match(folder.name)
        first, attempt = (match.group(1), int(match.group(2))) if match else (folder.name, 1)
        key = folder.parent / first
        if key not in last or last[key][0] < attempt:
            last[key] = (attempt, path)
    return sorted(path for _, path in last.values())


def deck_runs(build):
    runs = build / "runs"
    folders = last_windows(runs.glob("*/measure/*/deck.sp"))
    folders += last_windows(runs.glob("unseen/*/*/deck.sp"))
    for path in folders:
        text = path.read_text()
        if TITLE.search(text):
            yield ("unseen" if path.parts[-4] == "unseen" else "measure"), path.parent, text


def settle_deck(name, text, thresholds):
    title = TITLE.search(text)
    edge = OUTPUT_EDGE.search(text).group(1)
    loads = [float(value) for _, value in LOAD.findall(text)]
    slew, input_edge = float(title.group(6)), title.group(5)
    ramp = thresholds.ramp(slew, input_edge)
    window = float(TRAN.search(text).group(2))
    longer = max(2 * window, T_START + ramp + 2e-9)
    band = (1 - SETTLE_SHARE) * thresholds.vdd if edge == "rise" else SETTLE_SHARE * thresholds.vdd
    text = TRAN.sub(lambda match: f".tran {match.group(1)} {longer:.6e} 0 {match.group(3)}", text)
    text = AT.sub(f"at={longer - 1e-12:.6e}", text)
    measures = "\n".join(f".meas tran settle_{index} when v(o_{index})={band:.6g} cross=last"
                         for index in range(len(loads)))
    text = text.replace("\n.end\n", f"\n{measures}\n.end\n")
    expect = ["tin"] + [f"settle_{index}" for index in range(len(loads))]
    meta = {"cell": title.group(1), "arc": f"{title.group(2)}->{title.group(3)}", "edge": edge,
            "input_edge": input_edge, "slew": slew, "loads": loads, "ramp": ramp}
    return Deck(name=name, text=text, expect=expect, meta=meta)


def main():
    options = argparse.ArgumentParser()
    options.add_argument("--build", default="build")
    options.add_argument("--report", required=True)
    args = options.parse_args()

    build = Path(args.build)
    header = load_header(build / "kit" / "header.json")
    thresholds = Thresholds.from_header(header, CORNERS["typ"]["vdd"])
    found = list(deck_runs(build))
    if not found:
        raise RuntimeError(f"no delay deck under {build / 'runs'}")
    decks = [settle_deck(f"{kind}_{folder.parent.name}_{folder.name}", text, thresholds)
             for kind, folder, text in found]
    values = run_batch(decks, build / "runs" / "study_settling")

    # SETTLING AGAINST THE KIT'S TRANSITION AND THE WINDOW
    rows = {}
    for (kind, folder, _), deck, deck_values in zip(found, decks, values):
        meta = deck.meta
        table = kit_table(header, meta["cell"], meta["arc"], meta["edge"])
        points = kit_points(table, meta["slew"], meta["loads"])
        t_input = thresholds.input_time(meta["ramp"], meta["input_edge"])
        plan = plan_run(T_START, meta["ramp"], t_input, meta["slew"], meta["loads"], table)
        row = rows.setdefault((meta["cell"], kind), {"decks": 0, "outputs": 0, "late": 0,
                                                     "need": (-1e9, ""), "after": (-1e9, "")})
        row["decks"] += 1
        for index, (delay, transition) in enumerate(points):
            settle = deck_values[f"settle_{index}"]
            where = f"{folder.name} load {meta['loads'][index] * 1e15:.3g} fF"
            need = (settle - t_input - delay) / transition
            after = settle - (T_START + meta["ramp"])
            row["need"] = max(row["need"], (need, where))
            row["after"] = max(row["after"], (after, where))
            row["outputs"] += 1
            row["late"] += settle > plan.t_stop

    lines = [f"Generated by studies/settling.py at commit {commit_label()}; do not edit.",
             "",
             f"Every delay deck under {build / 'runs'} ({len(decks)} decks) was run again with twice "
             "its window, at least 2 ns past the ramp, and each output's settling time is its last "
             f"entry into the {SETTLE_SHARE * 100:g} % band around its rail. A deck that was repeated "
             "was run from its last window. The method's window ends "
             f"{MARGIN:g} kit transitions after the kit's 50 % crossing and at least "
             f"{FLOOR * 1e9:g} ns after the ramp.",
             "",
             "| Cell | Runs | Decks | Outputs | Largest settling after 50 % (kit transitions) "
             "| Largest settling after the ramp (ps) | Settled after the window |",
             "|---|---|---|---|---|---|---|"]
    late = 0
    for (cell, kind), row in sorted(rows.items()):
        late += row["late"]
        lines.append(f"| {cell} | {kind} | {row['decks']} | {row['outputs']} "
                     f"| {row['need'][0]:.2f} ({row['need'][1]}) "
                     f"| {row['after'][0] * 1e12:.0f} ({row['after'][1]}) | {row['late']} |")
    lines += ["", f"Outputs that settle after the method's window: {late}."]
    write_report(args.report, "\n".join(lines) + "\n")
    return 1 if late else 0


if __name__ == "__main__":
    raise SystemExit(main())
