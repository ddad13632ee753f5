import argparse
import re
from pathlib import Path

from etalonlib.kit import CORNERS, kit_table, load_header
from etalonlib.measure.nldm import SETTLE_SHARE, T_START, Thresholds, window_of
from etalonlib.measure.window import FLOOR, MARGIN, kit_points, plan_run
from etalonlib.reports import commit_label, write_report
from etalonlib.spice import Deck, SpiceError, run_batch

TITLE = re.compile(r"^\* etalonlib delay (\S+) (\S+) to (\S+) (\S+) input (rise|fall) slew (\S+)$", re.M)
OUTPUT_EDGE = re.compile(r"^\.meas tran t\d+_0 when v\(o_0\)=\S+ (rise|fall)=1$", re.M)
LOAD = re.compile(r"^cload_(\d+) \S+ 0 (\S+)$", re.M)
TRAN = re.compile(r"^\.tran (\S+) (\S+) 0 (\S+)$", re.M)
OPTION = re.compile(r"^\.option (.+)$", re.M)
AT = re.compile(r"at=\S+")
PIN_DECKS = "pincap"
END_BREAK = 2.5      # maximum steps before the stop time
MIN_BREAK = 5e-5     # of the maximum step, ngspice's breakpoint spacing without XSPICE


# DECKS OF THE BUILD
def build_cells(build):
    path = build / "kit" / "cells.txt"
    if not path.is_file():
        raise SpiceError(f"{path}: no cell list, run make lib first")
    cells = path.read_text().split()
    if not cells:
        raise SpiceError(f"{path}: the cell list is empty")
    return cells


def last_windows(folders):
    """A deck that was repeated counts once, from the folder of its last window, which has the
    longest run."""
    last = {}
    for folder in folders:
        first, attempt = window_of(folder.name)
        key = folder.parent / first
        if key not in last or attempt > last[key][0]:
            last[key] = (attempt, folder)
    return sorted(folder for _, folder in last.values())


def deck_folders(build, cells):
    runs = build / "runs"
    found = []
    for cell in cells:
        for kind, base in (("measure", runs / cell / "measure"), ("unseen", runs / "unseen" / cell)):
            folders = []
            if base.is_dir():
                folders = [folder for folder in base.iterdir()
                           if folder.is_dir() and not (kind == "measure" and folder.name == PIN_DECKS)]
            if not folders:
                raise SpiceError(f"{base}: no delay deck of {cell}")
            found += [(cell, kind, folder) for folder in last_windows(folders)]
    return found


# ONE DECK WITH A LONGER WINDOW
def number(text, folder, what):
    try:
        return float(text)
    except ValueError:
        raise SpiceError(f"{folder}: {what} '{text}' is not a number") from None


def read_deck(folder, cell):
    path = folder / "deck.sp"
    if not path.is_file():
        raise SpiceError(f"{folder}: no deck.sp in this run folder")
    text = path.read_text(errors="replace")
    title, edge, tran = TITLE.search(text), OUTPUT_EDGE.search(text), TRAN.search(text)
    loads = LOAD.findall(text)
    missing = [what for what, present in (("title line", title), ("output edge", edge),
                                          (".tran line", tran), ("load", loads),
                                          ("single .option line", len(OPTION.findall(text)) == 1),
                                          (".end line", "\n.end\n" in text)) if not present]
    if missing:
        raise SpiceError(f"{folder}: not a delay deck the study can read, no {', '.join(missing)}")
    if title.group(1) != cell:
        raise SpiceError(f"{folder}: the deck is of {title.group(1)}, the folder of {cell}")
    if [int(index) for index, _ in loads] != list(range(len(loads))):
        raise SpiceError(f"{folder}: the loads are not numbered 0 to {len(loads) - 1}")
    return {"text": text, "cell": cell, "arc": f"{title.group(2)}->{title.group(3)}",
            "edge": edge.group(1), "input_edge": title.group(5),
            "slew": number(title.group(6), folder, "slew"),
            "loads": [number(value, folder, "load") for _, value in loads],
            "window": number(tran.group(2), folder, "stop time"),
            "max_step": number(tran.group(3), folder, "maximum step")}


def settle_deck(name, deck, thresholds):
    ramp = thresholds.ramp(deck["slew"], deck["input_edge"])
    longer = max(2 * deck["window"], T_START + ramp + 2e-9)
    rail = thresholds.vdd if deck["edge"] == "rise" else 0.0
    band = (1 - SETTLE_SHARE) * thresholds.vdd if deck["edge"] == "rise" else SETTLE_SHARE * thresholds.vdd
    text = AT.sub(f"at={longer - 1e-12:.6e}", deck["text"])

    # Thousands of maximum steps can end a few hundred ULPs short of the stop time, and ngspice then
    # fails on a time step too small (a21oi_1 A2 fall at 2507.4 ps). A breakpoint shortly before the
    # stop makes the last steps ones cut to fit, and minbreak lets ngspice drop that breakpoint when
    # a step lands just short of it.
    end_break = longer - END_BREAK * deck["max_step"]
    text = OPTION.sub(lambda match: f".option {match.group(1)} minbreak={MIN_BREAK * deck['max_step']:.6g}",
                      text)
    text = TRAN.sub(lambda match: f"vend_break end_break 0 pwl(0 0 {end_break:.6e} 0)\n"
                                  f".tran {match.group(1)} {longer:.6e} 0 {match.group(3)}", text)
    measures = "\n".join(f".meas tran settle_{index} when v(o_{index})={band:.6g} cross=last"
                         for index in range(len(deck["loads"])))
    text = text.replace("\n.end\n", f"\n{measures}\n.end\n")
    expect = ["tin"] + [f"{quantity}_{index}" for index in range(len(deck["loads"]))
                        for quantity in ("settle", "vend")]
    meta = {key: deck[key] for key in ("cell", "arc", "edge", "input_edge", "slew", "loads")}
    meta.update(ramp=ramp, rail=rail)
    return Deck(name=name, text=text, expect=expect, meta=meta)


# SETTLING AGAINST THE KIT'S TRANSITION AND THE WINDOW
def output_figures(meta, values, thresholds, table, where):
    t_input = thresholds.input_time(meta["ramp"], meta["input_edge"])
    t_end = T_START + meta["ramp"]
    plan = plan_run(T_START, meta["ramp"], t_input, meta["slew"], meta["loads"], table)
    points = kit_points(table, meta["slew"], meta["loads"]) if table is not None else None
    figures = []
    for index, load in enumerate(meta["loads"]):
        # The last crossing of the band is a settling time only if the output stays inside it
        if abs(values[f"vend_{index}"] - meta["rail"]) > SETTLE_SHARE * thresholds.vdd:
            raise SpiceError(f"{where}: output {index} is not within {SETTLE_SHARE * 100:g} % of its "
                             "rail at the end of the study's window")
        settle = values[f"settle_{index}"]
        need = None
        if points is not None:
            delay, transition = points[index]
            need = (settle - t_input - delay) / transition
        figures.append({"load": load, "need": need, "after": settle - t_end,
                        "window": plan.t_stop - t_end, "late": settle > plan.t_stop,
                        "fallback": plan.source == "fallback"})
    return figures


def summary(decks):
    """Per cell and run kind, the greatest settling figures and the least time from settling to the
    window's end (the first on a tie), and every output that settles after the method's window."""
    rows, late = {}, []
    for cell, kind, folder, figures in decks:
        row = rows.setdefault((cell, kind), {"decks": 0, "outputs": 0, "fallback": 0, "late": 0,
                                             "need": None, "after": None, "closest": None})
        row["decks"] += 1
        row["fallback"] += any(figure["fallback"] for figure in figures)
        for figure in figures:
            where = f"{folder} load {figure['load'] * 1e15:.3g} fF"
            row["outputs"] += 1
            for name, value in (("need", figure["need"]), ("after", figure["after"]),
                                ("closest", figure["after"] - figure["window"])):
                if value is not None and (row[name] is None or value > row[name][0]):
                    row[name] = (value, where)
            if figure["late"]:
                row["late"] += 1
                late.append((kind, cell, folder, figure))
    return rows, late


def main():
    options = argparse.ArgumentParser()
    options.add_argument("--build", default="build")
    options.add_argument("--report", required=True)
    args = options.parse_args()

    build = Path(args.build)
    header = load_header(build / "kit" / "header.json")
    thresholds = Thresholds.from_header(header, CORNERS["typ"]["vdd"])
    cells = build_cells(build)
    found = deck_folders(build, cells)
    decks = [settle_deck(f"{kind}_{cell}_{folder.name}", read_deck(folder, cell), thresholds)
             for cell, kind, folder in found]
    values = run_batch(decks, build / "runs" / "study_settling")

    figures = []
    for (cell, kind, folder), deck, deck_values in zip(found, decks, values):
        meta = deck.meta
        table = kit_table(header, cell, meta["arc"], meta["edge"])
        where = f"{folder} (study run {deck.name})"
        figures.append((cell, kind, folder.name, output_figures(meta, deck_values, thresholds, table, where)))
    rows, late = summary(figures)

    # REPORT
    fallback = sum(row["fallback"] for row in rows.values())
    lines = [f"Generated by studies/settling.py at commit {commit_label()}; do not edit.",
             "",
             f"Every delay deck of the build's {len(cells)} cells under runs/CELL/measure and "
             f"runs/unseen/CELL ({len(decks)} decks, a repeated deck from its last window) was run "
             "again with twice its window, at least 2 ns past the ramp. Each output's settling time "
             f"is its last entry into the {SETTLE_SHARE * 100:g} % band around its rail, and the "
             "output must still be inside the band at the end. The method's window ends "
             f"{MARGIN:g} kit transitions after the kit's 50 % crossing and at least "
             f"{FLOOR * 1e9:g} ns after the ramp. Each run also has a breakpoint {END_BREAK:g} maximum "
             f"steps before its stop time and ngspice's minbreak at {MIN_BREAK:g} of its maximum step, "
             "because ngspice otherwise failed on a time step too small at the stop time of one run.",
             "",
             "| Cell | Runs | Decks | Outputs | Largest settling after 50 % (kit transitions) "
             "| Largest settling after the ramp (ps) | Least time from settling to the window's end (ps) "
             "| Settled after the window |",
             "|---|---|---|---|---|---|---|---|"]
    for (cell, kind), row in sorted(rows.items()):
        need = f"{row['need'][0]:.2f} ({row['need'][1]})" if row["need"] else "no kit table"
        lines.append(f"| {cell} | {kind} | {row['decks']} | {row['outputs']} | {need} "
                     f"| {row['after'][0] * 1e12:.0f} ({row['after'][1]}) "
                     f"| {-row['closest'][0] * 1e12:.0f} ({row['closest'][1]}) | {row['late']} |")
    if fallback:
        lines += ["", f"{fallback} decks had the fallback window. Their outputs count in the ramp "
                  "and window columns and not in kit transitions."]
    lines += ["", f"Outputs that settle after the method's window: {len(late)}."]
    if late:
        lines += ["",
                  "| Runs | Cell | Run folder | Load (fF) | Settling after the ramp (ps) "
                  "| Window after the ramp (ps) |",
                  "|---|---|---|---|---|---|"]
        lines += [f"| {kind} | {cell} | {folder} | {figure['load'] * 1e15:.3g} "
                  f"| {figure['after'] * 1e12:.0f} | {figure['window'] * 1e12:.0f} |"
                  for kind, cell, folder, figure in late]
    write_report(args.report, "\n".join(lines) + "\n")
    return 1 if late else 0


if __name__ == "__main__":
    raise SystemExit(main())
