import math

import numpy as np
from scipy.optimize import brentq

from etalonlib.interp import OutOfIndex, lookup
from etalonlib.liberty import parse_file
from etalonlib.liberty.tree import table_arrays
from etalonlib.liberty.units import library_unit

MOST_ROUNDS = 20
SETTLED = 1e-3                # relative change of Ceff that ends the iteration
LOWER, MIDDLE, UPPER = 0.2, 0.5, 0.8
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class Unvalued(ValueError):
    """A case that gets no prediction, with the reason: not converged, outside the index, or no
    Thevenin fit."""


# NLDM TABLES
class Library:
    """Delay and transition tables of a written library, in seconds and farads."""

    def __init__(self, path):
        self.path = path
        self.tree = parse_file(path)
        self.time = library_unit(self.tree, "time_unit", path)
        self.load = library_unit(self.tree, "capacitive_load_unit", path)
        numbers = {name: self.tree.get_float(name) for name in (
            "slew_derate_from_library", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
            "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")}
        self.derate = numbers["slew_derate_from_library"]
        self.thresholds = {edge: (numbers[f"slew_lower_threshold_pct_{edge}"] / 100,
                                  numbers[f"slew_upper_threshold_pct_{edge}"] / 100) for edge in ("rise", "fall")}

    def group(self, cell, related_pin, pin, timing_group):
        """The timing group of a case: the group with the case's `when`, or the one without
        `when` for a default group or a single-state arc."""
        found = self.tree.cell(cell)
        found = found.pin(pin) if found is not None else None
        timing = found.timing(related_pin, None if timing_group in ("", "default") else timing_group) if found else None
        if timing is None:
            raise ValueError(f"{self.path}: no timing group of {cell} {related_pin} to {pin} for {timing_group or 'its one state'}")
        return timing

    def tables(self, timing, output_edge):
        """(delay, transition) tables of one output edge as (slews, loads, values) in SI units."""
        result = []
        for name in TABLES[output_edge]:
            group = timing.group(name)
            if group is None:
                raise ValueError(f"{self.path}: a timing group of {timing.get('related_pin')} has no {name}")
            slews, loads, values = table_arrays(group)
            if loads is None:
                raise ValueError(f"{self.path}: {name} of {timing.get('related_pin')} has one index")
            result.append((np.asarray(slews) * self.time, np.asarray(loads) * self.load, np.asarray(values) * self.time))
        return result


def nldm(tables, slew, load):
    """Delay and transition at an index slew and a load; a point outside the index is unvalued."""
    values = []
    for slews, loads, table in tables:
        try:
            values.append(lookup(slews, loads, table, slew, load))
        except OutOfIndex as error:
            raise Unvalued(f"outside the index: {error}") from error
    return values


# RAMP INTO A PI LOAD
def far_ramp(t, ramp, tau):
    """Share of the swing at the far end of R into C2 (tau = R C2) when the near end is a ramp
    of the given duration that starts at 0."""
    t = np.asarray(t, dtype=float)
    if tau <= 0:
        return np.clip(t / ramp, 0.0, 1.0)
    rising = (t - tau * (1 - np.exp(-np.clip(t, 0, None) / tau))) / ramp
    after = 1 - (tau / ramp) * (np.exp((ramp - t) / tau) - np.exp(-t / tau))
    return np.where(t <= 0, 0.0, np.where(t <= ramp, rising, after))


def charge_capacitance(c1, r, c2, ramp):
    """Charge into the pi load up to the ramp's 50 % point over VDD / 2, in closed form."""
    tau = r * c2
    half = ramp / 2
    if tau <= 0:
        return c1 + c2
    far = (half - tau * (1 - math.exp(-half / tau))) / ramp
    return c1 + c2 * far / 0.5


def ramp_time(transition, derate, thresholds):
    """Rail-to-rail time of a straight ramp whose table transition is the given value."""
    lower, upper = thresholds
    return transition * derate / (upper - lower)


def effective_capacitance(tables, slew, c1, r, c2, derate, thresholds):
    """Ceff by charge matching up to the 50 % point, from C1 + C2, and the rounds it took."""
    ceff = c1 + c2
    history = [ceff]
    for _ in range(MOST_ROUNDS):
        _, transition = nldm(tables, slew, ceff)
        new = charge_capacitance(c1, r, c2, ramp_time(transition, derate, thresholds))
        history.append(new)
        if abs(new - ceff) <= SETTLED * ceff:
            return new, history
        ceff = new
    raise Unvalued(f"not converged after {MOST_ROUNDS} rounds: last {history[-2]:.4e} F, {history[-1]:.4e} F")


def crossing(shape, share, start, end):
    """Time at which a rising share-of-swing waveform crosses share, between start and end."""
    if not (shape(start) < share < shape(end)):
        raise Unvalued(f"no crossing: the waveform does not cross {share:.0%} between {start:.3e} s and {end:.3e} s")
    return brentq(lambda t: shape(t) - share, start, end, xtol=1e-16, rtol=1e-12)


def far_times(shape, horizon):
    return {share: crossing(shape, share, 0.0, horizon) for share in (LOWER, MIDDLE, UPPER)}


# RAMP VARIANT
def ramp_prediction(tables, slew, c1, r, c2, derate, thresholds):
    """Far-end delay from the pin's 50 % and far-end 20-80 time of the NLDM ramp at Ceff through
    R into C2."""
    ceff, history = effective_capacitance(tables, slew, c1, r, c2, derate, thresholds)
    delay, transition = nldm(tables, slew, ceff)
    ramp = ramp_time(transition, derate, thresholds)
    start = delay - ramp / 2
    tau = r * c2
    times = far_times(lambda t: float(far_ramp(t, ramp, tau)), ramp + 50 * tau + ramp)
    return {"ceff": ceff, "rounds": len(history) - 1, "delay": delay, "transition": transition,
            "far_delay": start + times[MIDDLE], "far_slew": times[UPPER] - times[LOWER]}


# THEVENIN VARIANT
def response(a_matrix, b_vector, ramp, t):
    """State of a linear circuit x' = A x + b u with u a unit ramp of the given duration from 0,
    at each time t, by its eigenvalues: the integral of e^(A(t-s)) s ds is
    A^-2 (e^(At) - I) - A^-1 t."""
    return ramp_response(a_matrix, b_vector, ramp)(t)


def ramp_response(a_matrix, b_vector, ramp):
    """The function of time that response evaluates, with the eigenvalues taken once."""
    values, vectors = np.linalg.eig(a_matrix)
    inverse = np.linalg.inv(vectors)
    a_inverse = np.linalg.inv(a_matrix)
    left = a_inverse @ a_inverse @ vectors
    settled = a_inverse @ a_inverse @ b_vector
    drift = a_inverse @ b_vector
    weights = inverse @ b_vector

    def part(time):
        if time <= 0:
            return np.zeros(len(b_vector))
        return (left @ (np.exp(values * time) * weights)).real - settled - drift * time

    def state(t):
        return np.array([(part(time) - part(time - ramp)) / ramp for time in np.atleast_1d(t)])

    return state


def pi_matrices(rd, c1, r, c2):
    a_matrix = np.array([[-(1 / rd + 1 / r) / c1, 1 / (r * c1)], [1 / (r * c2), -1 / (r * c2)]])
    return a_matrix, np.array([1 / (rd * c1), 0.0])


def rc_shape(ramp, tau):
    return lambda t: float(far_ramp(t, ramp, tau))


def drive_resistance(tables, slew, thresholds):
    """Rd of the output stage: at heavy loads the transition of a ramp behind Rd grows by Rd ln(4)
    per farad of load (for 20-80 thresholds), so Rd is the transition's slope over the index's last
    load interval divided by that logarithm."""
    _, loads, _ = tables[1]
    lower, upper = thresholds
    heavy, lighter = loads[-1], loads[-2]
    slope = (nldm(tables, slew, heavy)[1] - nldm(tables, slew, lighter)[1]) / (heavy - lighter)
    if slope <= 0:
        raise Unvalued(f"no Thevenin fit: the transition does not grow over the last load interval")
    return slope / math.log((1 - lower) / (1 - upper))


def thevenin_fit(tables, slew, ceff, derate, thresholds):
    """Ramp duration and start of a Thevenin source behind Rd that give the NLDM delay and
    transition at Ceff into Ceff alone."""
    delay, transition = nldm(tables, slew, ceff)
    lower, upper = thresholds
    target = transition * derate
    rd = derate * drive_resistance(tables, slew, thresholds)
    tau = rd * ceff

    def twenty_eighty(ramp):
        shape = rc_shape(ramp, tau)
        horizon = ramp + 50 * tau
        return crossing(shape, upper, 0, horizon) - crossing(shape, lower, 0, horizon)

    least = tau * math.log((1 - lower) / (1 - upper))
    if target <= least * (1 + 1e-9):
        raise Unvalued(f"no Thevenin fit: the transition {transition:.3e} s is below the 20-80 time "
                       f"{least:.3e} s of Rd {rd:.4g} ohm into Ceff alone")
    ramp = brentq(lambda value: twenty_eighty(value) - target, 1e-18, 2 * target / (upper - lower),
                  xtol=1e-18, rtol=1e-10)
    start = delay - crossing(rc_shape(ramp, tau), MIDDLE, 0, ramp + 50 * tau)
    return {"rd": rd, "ramp": ramp, "start": start}


def thevenin_prediction(tables, slew, c1, r, c2, derate, thresholds):
    ceff, history = effective_capacitance(tables, slew, c1, r, c2, derate, thresholds)
    fit = thevenin_fit(tables, slew, ceff, derate, thresholds)
    a_matrix, b_vector = pi_matrices(fit["rd"], c1, r, c2)
    slowest = max(fit["rd"] * (c1 + c2), r * c2, 1e-15)

    state = ramp_response(a_matrix, b_vector, fit["ramp"])

    def far(t):
        return float(state(t)[0][1])

    times = far_times(far, fit["ramp"] + 60 * slowest + fit["ramp"])
    return {"ceff": ceff, "rounds": len(history) - 1, **fit,
            "far_delay": fit["start"] + times[MIDDLE], "far_slew": times[UPPER] - times[LOWER]}


# STUDY
REL, ABS = 0.05, 2e-12
FIGURES = ("far_delay", "far_slew")
PREDICTIONS = {"ramp": ramp_prediction, "thevenin": thevenin_prediction}
BINS = (0.0, 0.03, 0.1, 0.3, math.inf)   # shielding factor S = R C2 / T


def bound(reference):
    return max(REL * abs(reference), ABS)


def judged(prediction, reference):
    """Errors of one method's far-end figures against the transistor run."""
    if "unvalued" in prediction:
        return prediction
    result = {}
    for name in FIGURES:
        error = prediction[name] - reference[name]
        result[name] = {"value": prediction[name], "error": error, "relative": error / reference[name],
                        "miss": abs(error) > bound(reference[name])}
    return result


def predict(library, case, output_edge, pin_slew):
    """Both charge-matching predictions of one case; an unvalued one keeps its reason."""
    timing = library.group(case.cell, case.related_pin, case.pin, case.timing_group)
    tables = library.tables(timing, output_edge)
    slew = pin_slew / library.derate
    # the fall thresholds are voltages, so on a falling swing they are the other shares of it
    lower, upper = library.thresholds[output_edge]
    shares = (lower, upper) if output_edge == "rise" else (1 - upper, 1 - lower)
    found = {}
    for name, function in PREDICTIONS.items():
        try:
            found[name] = function(tables, slew, case.c1, case.r, case.c2, library.derate, shares)
        except Unvalued as error:
            found[name] = {"unvalued": str(error)}
    return found


def shielding(library, case, output_edge, pin_slew):
    """S of a case: its own when the case file gives it, else R C2 over the full-swing time of
    the NLDM transition at the pin's slew and C1 + C2."""
    if getattr(case, "shielding", None):
        return case.shielding
    timing = library.group(case.cell, case.related_pin, case.pin, case.timing_group)
    _, transition = nldm(library.tables(timing, output_edge), pin_slew / library.derate, case.c1 + case.c2)
    return case.r * case.c2 / ramp_time(transition, library.derate, library.thresholds[output_edge])


def bin_name(value):
    for low, high in zip(BINS, BINS[1:]):
        if low <= value < high:
            return f"{low:g} to {high:g}" if math.isfinite(high) else f"{low:g} and above"
    raise ValueError(f"shielding factor {value!r} is in no bin")


def worst(entries, figure):
    """The entry whose error on a figure lies furthest past its bound; the first on a tie."""
    chosen = None
    for entry in entries:
        value = entry["methods"].get(figure[0])
        if value is None or "unvalued" in value:
            continue
        item = value[figure[1]]
        score = abs(item["error"]) / bound(item["value"] - item["error"])
        if chosen is None or score > chosen[0]:
            chosen = (score, entry["case"], item)
    return None if chosen is None else {"case": chosen[1], **chosen[2]}


def summarise(rows, methods):
    groups = {}
    for row in rows:
        groups.setdefault((row["group"], row["input_edge"]), []).append(row)
    summary = []
    for (group, edge), members in sorted(groups.items()):
        for method in methods:
            valued = [member for member in members if "unvalued" not in member["methods"][method]]
            summary.append({
                "group": group, "input_edge": edge, "method": method, "cases": len(members),
                "unvalued": len(members) - len(valued),
                "misses": {figure: sum(1 for member in valued if member["methods"][method][figure]["miss"])
                           for figure in FIGURES},
                "worst": {figure: worst(members, (method, figure)) for figure in FIGURES}})
    return summary


def binned(rows, methods):
    table = {}
    for row in rows:
        for method in methods:
            value = row["methods"][method]
            key = (method, row["kind"], bin_name(row["shielding"]))
            entry = table.setdefault(key, {"cases": 0, "unvalued": 0, "errors": {figure: [] for figure in FIGURES},
                                           "misses": {figure: 0 for figure in FIGURES}})
            entry["cases"] += 1
            if "unvalued" in value:
                entry["unvalued"] += 1
                continue
            for figure in FIGURES:
                entry["errors"][figure].append(value[figure]["relative"])
                entry["misses"][figure] += value[figure]["miss"]
    return table


def played_results(path):
    """Results of etalonlib csm check --json by cell and case name."""
    from etalonlib.records import read_json

    found = {}
    for result in read_json(path, "current-source model results").get("results", []):
        found[(result["cell"], result["case"])] = result
    if not found:
        raise ValueError(f"{path}: no result of any case")
    return found


def run_study(case_files, models_folder, runs_folder, library_path, jobs=None, opensta=None, played=None):
    """Every case of the files: the transistor run and the model run, both charge-matching
    predictions, and the OpenSTA results that the opensta callback gives for the cases and their
    measured pin slews. The runs come from the results that make csmcheck wrote (played), or
    from the run folders, where ngspice runs any case not in the run cache."""
    from etalonlib.csm import check
    from etalonlib.csm.cases import read_cases

    library = Library(library_path)
    known = played_results(played) if played else None
    rows, every_case, slews = [], [], {}
    for path in case_files:
        header, cases = read_cases(path)
        if known is None:
            models = check.load_models(models_folder, header["cell"])
            runs, _ = check.run_cases(cases, models, runs_folder, jobs, label=f"ceff {header['cell']}")
        for case in cases:
            if known is not None:
                result = known.get((case.cell, case.name))
                if result is None or result["fingerprint"] != check.fingerprint(case):
                    raise ValueError(f"{played}: no result of case {case.cell}/{case.name} as {path} gives it; "
                                     "run make csmcheck again")
            else:
                model = check.model_for(case, models)
                if "not_modelled" in model:
                    raise ValueError(f"case {case.name}: no current-source model ({model['not_modelled']})")
                result = check.judge_case(case, model, runs[case.name])
            if not result["figures"]:
                raise ValueError(f"case {case.cell}/{case.name}: no current-source model figures ({result['problems']})")
            figures = result["figures"]
            reference = {name: figures[name]["reference"] for name in ("far_delay", "far_slew", "pin_slew")}
            output_edge = result["output_edge"]
            methods = {name: judged(value, reference)
                       for name, value in predict(library, case, output_edge, reference["pin_slew"]).items()}
            methods["csm"] = judged({name: figures[name]["csm"] for name in FIGURES}, reference)
            rows.append({"case": case.name, "cell": case.cell, "group": check.group_name(case),
                         "input_edge": case.input_edge, "output_edge": output_edge, "kind": case.kind,
                         "fast": getattr(case, "fast", None),
                         "shielding": shielding(library, case, output_edge, reference["pin_slew"]),
                         "reference": reference, "methods": methods})
            every_case.append(case)
            slews[f"{case.cell}/{case.name}"] = reference["pin_slew"]
    if opensta is not None:
        timed = opensta(every_case, slews)
        for row in rows:
            reference = row["reference"]
            for calculator, results in timed.items():
                value = results[f"{row['cell']}/{row['case']}"]
                if "outside_index" in value:
                    value = {"unvalued": f"outside the index: {value['outside_index']}"}
                row["methods"][f"sta {calculator}"] = judged(value, reference)
    return rows


# REPORT
def _percent(value):
    return f"{100 * value:+.1f} %"


def _worst_text(entry):
    if entry is None:
        return "none valued"
    return f"{entry['error'] * 1e12:+.1f} ps ({_percent(entry['relative'])})"


def methods_of(rows):
    order = ["ramp", "thevenin"]
    order += sorted({name for row in rows for name in row["methods"] if name.startswith("sta ")})
    return order + ["csm"]


def report_markdown(rows, header):
    methods = methods_of(rows)
    summary = summarise(rows, methods)
    lines = list(header)

    # every case
    lines += ["", "## All cases", "",
              "| Method | Cases | Unvalued | Far-delay misses | Far-slew misses | Worst far delay | Worst far slew |",
              "|---|---|---|---|---|---|---|"]
    for method in methods:
        valued = [row for row in rows if "unvalued" not in row["methods"][method]]
        misses = {figure: sum(1 for row in valued if row["methods"][method][figure]["miss"]) for figure in FIGURES}
        lines.append(f"| {method} | {len(rows)} | {len(rows) - len(valued)} | {misses['far_delay']} | "
                     f"{misses['far_slew']} | {_worst_text(worst(rows, (method, 'far_delay')))} | "
                     f"{_worst_text(worst(rows, (method, 'far_slew')))} |")
    reasons = {}
    for row in rows:
        for method in methods:
            value = row["methods"][method]
            if "unvalued" in value:
                reason = value["unvalued"].split(":")[0]
                reasons[(method, reason)] = reasons.get((method, reason), 0) + 1
    if reasons:
        lines += ["", "Cases without a value, by method and reason: "
                  + "; ".join(f"{method} {reason} ({count})" for (method, reason), count in sorted(reasons.items())) + "."]

    # shielding
    lines += ["", "## Error against the shielding factor", "",
              "S is R C2 over the driver's own full-swing time at C1 + C2. Errors are relative to the transistor "
              "run; median and the one furthest from zero.", "",
              "| Method | Drive | S | Cases | Unvalued | Far-delay misses | Far delay median | Far delay worst | "
              "Far-slew misses | Far slew median | Far slew worst |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    table = binned(rows, methods)
    for (method, kind, name), entry in sorted(table.items(), key=lambda item: (methods.index(item[0][0]), item[0][1],
                                                                             float(item[0][2].split()[0]))):
        cells = []
        for figure in FIGURES:
            values = entry["errors"][figure]
            cells.append(str(entry["misses"][figure]))
            if values:
                cells += [_percent(float(np.median(values))), _percent(max(values, key=abs))]
            else:
                cells += ["", ""]
        lines.append(f"| {method} | {kind} | {name} | {entry['cases']} | {entry['unvalued']} | " + " | ".join(cells) + " |")

    # two-slope edges
    shaped = [row for row in rows if row["kind"] == "two_slope" and row.get("fast")]
    if shaped:
        lines += ["", "## Two-slope drives by their fast part", "",
                  "A two-slope edge at the pin has the same 20-80 time whichever part is fast, and an STA tool "
                  "sees only that time.", "",
                  "| Method | Fast part | Cases | Far-delay misses | Far delay median | Far delay worst |",
                  "|---|---|---|---|---|---|"]
        for method in methods:
            for fast in ("first", "last"):
                chosen = [row["methods"][method] for row in shaped if row["fast"] == fast]
                valued = [value for value in chosen if "unvalued" not in value]
                errors = [value["far_delay"]["relative"] for value in valued]
                if not errors:
                    continue
                lines.append(f"| {method} | {fast} | {len(chosen)} | {sum(value['far_delay']['miss'] for value in valued)} | "
                             f"{_percent(float(np.median(errors)))} | {_percent(max(errors, key=abs))} |")

    # groups
    lines += ["", "## Timing groups", "",
              "| Timing group | Input | Method | Cases | Unvalued | Far-delay misses | Far-slew misses | "
              "Worst far delay | Worst far slew |", "|---|---|---|---|---|---|---|---|---|"]
    for entry in summary:
        lines.append(f"| {entry['group']} | {entry['input_edge']} | {entry['method']} | {entry['cases']} | "
                     f"{entry['unvalued']} | {entry['misses']['far_delay']} | {entry['misses']['far_slew']} | "
                     f"{_worst_text(entry['worst']['far_delay'])} | {_worst_text(entry['worst']['far_slew'])} |")
    return "\n".join(lines) + "\n"
