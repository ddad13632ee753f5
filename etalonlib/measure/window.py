from dataclasses import dataclass

from etalonlib.interp import OutOfIndex, lookup

MARGIN = 4.0                  # kit transitions after the output's 50 % crossing
FLOOR = 1e-9                  # after the ramp, for light loads whose tail outlasts the margin
FALLBACK_WINDOW = 10e-9       # after the ramp, where the kit has no table for a point
STEPS_PER_EDGE = 20
STEP_LIMITS = (0.5e-12, 5e-12)
TAIL_STEP = STEP_LIMITS[1]
PHASE_BEFORE = 1.5            # kit transitions before the output's 50 % crossing
PHASE_AFTER = 2.0             # and after it
BREAK_SPACING = 2.5           # breakpoint interval in fine steps


@dataclass
class Plan:
    t_stop: float
    t_max: float
    breakpoints: list
    source: str               # "kit" or "fallback"
    cost: float               # time points times instances, for queue order


def fine_step(duration):
    low, high = STEP_LIMITS
    return min(high, max(duration / STEPS_PER_EDGE, low))


def kit_points(table, slew, loads):
    """Kit delay and transition at each load, or None when a point lies outside the kit's index."""
    points = []
    try:
        for load in loads:
            points.append((lookup(table["slews"], table["loads"], table["delay"], slew, load),
                           lookup(table["slews"], table["loads"], table["transition"], slew, load)))
    except OutOfIndex:
        return None
    return points


def plan_run(t_start, ramp, t_input, slew, loads, table):
    """Stop time and time steps of one delay deck.

    The window ends MARGIN kit transitions after the latest 50 % crossing the kit gives, and no
    sooner than FLOOR after the ramp. Steps are fine during the ramp and around each output's
    transition and TAIL_STEP elsewhere. A point the kit has no table for gets the fallback: a
    fixed window and the ramp's step throughout."""
    t_end = t_start + ramp
    points = kit_points(table, slew, loads) if table is not None else None
    if points is None:
        t_stop = t_end + FALLBACK_WINDOW
        t_max = fine_step(ramp)
        return Plan(t_stop, t_max, [], "fallback", (t_stop / t_max) * len(loads))

    t_stop = max([t_end + FLOOR] + [t_input + delay + MARGIN * transition for delay, transition in points])
    phases = [(t_start, t_end, fine_step(ramp))]
    for delay, transition in points:
        middle = t_input + delay
        phases.append((middle - PHASE_BEFORE * transition, middle + PHASE_AFTER * transition,
                       fine_step(transition)))

    # ngspice has one maximum step per run, so the finer phases are set by breakpoints.
    breakpoints = []
    time = t_start
    phase_end = min(t_stop, max(end for _, end, _ in phases))
    while time < phase_end:
        step = min([fine for start, end, fine in phases if start <= time <= end] or [TAIL_STEP])
        if step < TAIL_STEP:
            time += BREAK_SPACING * step
            if time < t_stop:
                breakpoints.append(time)
        else:
            time += TAIL_STEP
    cost = (6 * len(breakpoints) + (t_stop - t_start) / TAIL_STEP) * len(loads)
    return Plan(t_stop, TAIL_STEP, breakpoints, "kit", cost)
