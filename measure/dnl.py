import numpy as np

PHASES = 8


def read_waves(path, names=None):
    """Time and eight waves from an ngspice wrdata file.

    The file must be written with wr_singlescale and wr_vecnames, so its first
    line names the time column and then the eight waves in the order given
    (v(q0) to v(q7) unless other names are given).
    """
    names = names or [f"v(q{k})" for k in range(PHASES)]
    if len(names) != PHASES:
        raise ValueError(f"{len(names)} wave names given, {PHASES} needed")
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) != PHASES + 1 or [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise ValueError(f"{path}: header {header} does not name time and {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != PHASES + 1 or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape} is not a time column and {PHASES} waves")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return time, data[:, 1:].T


def crossings(time, value, level):
    """Rising and falling crossings of level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    edges = []
    for start in (~above[:-1] & above[1:], above[:-1] & ~above[1:]):
        index = np.nonzero(start)[0]
        share = (level - value[index]) / (value[index + 1] - value[index])
        edges.append(time[index] + share * (time[index + 1] - time[index]))
    return edges[0], edges[1]


def _pair(rises, falls, window):
    """Mean time of each rise and the fall nearest to it.

    A rise without a fall within the window is dropped only at either end of
    the record, where the wave may be cut off.
    """
    times = []
    for position, rise in enumerate(rises):
        if len(falls):
            nearest = falls[np.argmin(np.abs(falls - rise))]
            if abs(nearest - rise) < window:
                times.append(0.5 * (rise + nearest))
                continue
        if 0 < position < len(rises) - 1:
            raise ValueError(f"a rise at {rise:.4e} s has no complementary fall")
    return np.array(times)


def transitions(time, phases, level):
    """Times of the transitions that start fine codes 0 to 7, in order.

    The transition that starts code k is the crossing of the pair q(k) rising
    and q(k+4) falling, taken as the mean of the two crossing times, so the
    rise and fall delays of the latch cell weigh equally on every code.
    """
    if len(phases) != PHASES:
        raise ValueError(f"{len(phases)} phases given, {PHASES} needed")
    edges = [crossings(time, wave, level) for wave in phases]
    rises = edges[0][0]
    if len(rises) < 3:
        raise ValueError("fewer than three rising edges of q0")
    window = 0.25 * np.median(np.diff(rises))
    events = []
    for code in range(PHASES):
        paired = _pair(edges[code][0], edges[(code + 4) % PHASES][1], window)
        events.extend((moment, code) for moment in paired)
    events.sort()
    codes = np.array([code for _, code in events])
    moments = np.array([moment for moment, _ in events])
    broken = np.nonzero(np.diff(codes) % PHASES != 1)[0]
    if len(broken):
        first = broken[0]
        raise ValueError(f"code {codes[first + 1]} follows code {codes[first]} "
                         f"at {moments[first + 1]:.4e} s")
    return moments, codes


def fine_dnl(moments, codes, periods):
    """Period and DNL of each fine code over the last whole periods of the record.

    At least one whole period must precede them, so the start of the ring is
    never part of the figure.
    """
    zeros = np.nonzero(codes == 0)[0]
    if len(zeros) < periods + 2:
        raise ValueError(f"{max(len(zeros) - 1, 0)} whole periods, "
                         f"{periods} and one before them needed")
    first, last = zeros[-periods - 1], zeros[-1]
    spacing = np.diff(moments[first:last + 1]).reshape(periods, PHASES).mean(axis=0)
    period = spacing.sum()
    dnl = spacing / (period / PHASES) - 1
    return period, dnl


def worst(values):
    """Largest magnitude, returned as a positive number."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return float(np.max(np.abs(values)))
