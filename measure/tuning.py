import numpy as np

from measure.waves import crossings, read_named

NAMES = ["v(run)", "v(xcore.p0)", "v(xcore.p1)", "v(xcore.p2)", "v(xcore.p3)"]
SKIP_RISES = 3
LEAST_PERIODS = 3
PERIOD_END = 14e-9
SETTLED_TRANSITIONS = 24
EARLY_TRANSITIONS = 16
FIRST_READ = 2


def read_run(path):
    """Time, the run input and the true phases p0 to p3 of one tuning run.

    The file is an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, naming time, v(run) and v(xcore.p0) to v(xcore.p3).
    """
    time, waves = read_named(path, NAMES)
    return time, waves[0], waves[1:]


def period(time, phase, level, end=PERIOD_END):
    """Mean period of a phase from its rises up to end, leaving out the first three.

    Every code is read over the same window, so that what is left of the start
    transient weighs the same in each and cancels in the steps.
    """
    rises = crossings(time, phase, level, "rise")
    rises = rises[rises <= end]
    if len(rises) < SKIP_RISES + LEAST_PERIODS + 1:
        raise ValueError(f"{len(rises)} rises, too few for {LEAST_PERIODS} periods after the first {SKIP_RISES} up to {end * 1e9:g} ns")
    used = rises[SKIP_RISES:]
    return (used[-1] - used[0]) / (len(used) - 1)


def steps(periods):
    """Frequency step in percent from each measured code to the next code up."""
    return {code: 100.0 * (periods[code] / periods[code + 1] - 1.0)
            for code in sorted(periods) if code + 1 in periods}


def monotonic(periods):
    """1 if the period falls at every measured code and every step is positive, else 0."""
    codes = sorted(periods)
    falling = all(periods[low] > periods[high] for low, high in zip(codes, codes[1:]))
    return int(falling and all(step > 0 for step in steps(periods).values()))


def transitions(time, run, phases, level):
    """Times of the Johnson transitions of the true phases after run rises."""
    starts = crossings(time, run, level, "rise")
    if len(starts) != 1:
        raise ValueError(f"run rises {len(starts)} times, not once")
    edges = []
    for phase in phases:
        edges.extend(crossings(time, phase, level, "rise"))
        edges.extend(crossings(time, phase, level, "fall"))
    edges = np.sort(np.array(edges))
    return starts[0], edges[edges > starts[0]]


def start_bend(moments):
    """Bend of the early transitions against the line of the settled ones, in LSB,
    and the stretch of the first whole period in percent.

    A transition is one LSB. The line is fitted to transitions from the 24th on.
    The bend is the largest change of the lag from the third transition on,
    because a conversion line through a short interval absorbs a constant lag.
    """
    count = len(moments)
    if count < SETTLED_TRANSITIONS + 2 * EARLY_TRANSITIONS:
        raise ValueError(f"{count} transitions, too few for a settled line")
    index = np.arange(count)
    settled = index >= SETTLED_TRANSITIONS
    slope, offset = np.polyfit(index[settled], moments[settled], 1)
    lag = (moments - (slope * index + offset)) / slope
    first = (moments[8] - moments[0]) / (8 * slope) - 1.0
    bend = np.max(np.abs(lag[FIRST_READ:] - lag[FIRST_READ]))
    return float(bend), 100.0 * first
