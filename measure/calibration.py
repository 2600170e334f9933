import numpy as np

from measure.waves import crossings

STEPS = 6
SKIPPED_PERIODS = 5
LEAST_PERIODS = 10
TARGET_PERIOD_NS = 1.0


def windows(time, cal_start, cal_stop, level):
    """Start and stop time, in ns, of every calibration run, from the cal_start and cal_stop pins."""
    starts = 1e9 * crossings(time, cal_start, level, "rise")
    stops = 1e9 * crossings(time, cal_stop, level, "rise")
    if len(starts) != len(stops):
        raise ValueError(f"{len(starts)} cal_start edges but {len(stops)} cal_stop edges")
    pairs = list(zip(starts, stops))
    for index, (start, stop) in enumerate(pairs):
        following = pairs[index + 1][0] if index + 1 < len(pairs) else np.inf
        if not start < stop < following:
            raise ValueError(f"calibration run at {start:.3f} ns is not closed by its own cal_stop")
    return pairs


def period(time, tap0, level, start_ns, stop_ns):
    """Ring period in ns from the tap0 rises inside one window, the first periods left out."""
    rises = 1e9 * crossings(time, tap0, level, "rise")
    rises = rises[(rises > start_ns) & (rises < stop_ns)][SKIPPED_PERIODS:]
    if len(rises) < LEAST_PERIODS:
        raise ValueError(f"only {len(rises)} tap0 rises in the window at {start_ns:.3f} ns")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def loss(window_ns, period_ns, reading):
    """Reading lost to the start and stop latencies, in LSB: the ideal reading less the captured one."""
    if period_ns <= 0 or window_ns <= 0:
        raise ValueError(f"window {window_ns} ns and period {period_ns} ns must be positive")
    return window_ns / (period_ns / 8) - reading


def step_runs(steps, runs):
    """Each search step with the calibration run that it read, as (step, window)."""
    if len(steps) != STEPS or len(runs) != STEPS:
        raise ValueError(f"expected {STEPS} search steps and runs, found {len(steps)} and {len(runs)}")
    paired = []
    for step, run in zip(sorted(steps, key=lambda s: s["time_ns"]), sorted(runs)):
        if not run[1] < step["time_ns"] < run[1] + 40.0:
            raise ValueError(f"step at {step['time_ns']:.3f} ns follows no cal_stop of its own")
        paired.append((step, run))
    return paired


def nearest_target(measured):
    """The (step, window, period) whose period lies nearest the 1 ns target."""
    usable = [entry for entry in measured if entry[0]["strobed"] and entry[0]["reading"] < 2047]
    if not usable:
        raise ValueError("no search step gave a reading")
    return min(usable, key=lambda entry: abs(entry[2] - TARGET_PERIOD_NS))
