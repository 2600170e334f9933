import numpy as np

JOHNSON_STATES = {
    (1, 0, 0, 0): 0,
    (1, 1, 0, 0): 1,
    (1, 1, 1, 0): 2,
    (1, 1, 1, 1): 3,
    (0, 1, 1, 1): 4,
    (0, 0, 1, 1): 5,
    (0, 0, 0, 1): 6,
    (0, 0, 0, 0): 7,
}


def fine_code(phases):
    """Fine code and bubble flag of the latched phases q0..q7, as the logic decodes them."""
    bits = tuple(int(bit) for bit in phases)
    if len(bits) != 8 or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"need eight phase bits of 0 or 1, got {phases!r}")
    truth, complement = bits[:4], bits[4:]
    ones = sum(truth[1:])
    fine = ones if truth[0] else 4 + (3 - ones)
    bubble = truth not in JOHNSON_STATES or any(c == t for c, t in zip(complement, truth))
    return fine, bubble


def channel_code(count, fine, overflow=False):
    if not 0 <= count <= 255 or not 0 <= fine <= 7:
        raise ValueError(f"count {count} or fine code {fine} out of range")
    return 2047 if overflow else 8 * count + fine


def _checked(intervals, codes, least):
    intervals = np.asarray(intervals, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if intervals.ndim != 1 or intervals.shape != codes.shape:
        raise ValueError("intervals and codes must be equal-length lists")
    if len(intervals) < least:
        raise ValueError(f"need at least {least} intervals, got {len(intervals)}")
    if not (np.all(np.isfinite(intervals)) and np.all(np.isfinite(codes))):
        raise ValueError("intervals and codes must be finite")
    return intervals, codes


def endpoint_error(intervals, codes):
    """Largest code residual, in LSB, from the line through the shortest and longest interval."""
    intervals, codes = _checked(intervals, codes, 3)
    low, high = np.argmin(intervals), np.argmax(intervals)
    if intervals[high] == intervals[low]:
        raise ValueError("the intervals must not all be equal")
    slope = (codes[high] - codes[low]) / (intervals[high] - intervals[low])
    line = codes[low] + slope * (intervals - intervals[low])
    return float(np.max(np.abs(codes - line)))


def least_squares_error(intervals, codes):
    """Largest code residual, in LSB, from the least-squares line."""
    intervals, codes = _checked(intervals, codes, 3)
    slope, offset = np.polyfit(intervals, codes, 1)
    return float(np.max(np.abs(codes - (slope * intervals + offset))))


def pair_lsb(first_interval, second_interval, first_code, second_code):
    """LSB in the unit of the intervals from two conversions of different length."""
    steps = second_code - first_code
    if steps == 0 or (second_interval - first_interval) * steps <= 0:
        raise ValueError(f"codes {first_code} and {second_code} do not order like their intervals")
    return (second_interval - first_interval) / steps
