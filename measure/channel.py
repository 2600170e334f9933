import re

import numpy as np

from measure.codes import channel_code, endpoint_error, fine_code, least_squares_error, pair_lsb

LINE = re.compile(r"^kengro (result|strobe|empty|step|calibrated) (.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")
FIELDS = {
    "result": {"time_ns", "code", "bubble", "overflow"},
    "strobe": {"time_ns", "valid", "ovf", "count", "q"},
    "empty": {"time_ns"},
    "step": {"time_ns", "dac_code", "reading", "strobed", "kept"},
    "calibrated": {"time_ns", "dac_code", "cal_code", "timeout"},
}
PAIR_SPACING_NS = 32.0
PAIR_TOLERANCE_NS = 0.05


def parse_log(text):
    """Events that the logic printed, in order, as (kind, fields)."""
    events = []
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        kind, rest = match.groups()
        fields = dict(FIELD.findall(rest))
        if set(fields) != FIELDS[kind]:
            raise ValueError(f"garbled logic line: {line!r}")
        events.append((kind, fields))
    return events


def search(events):
    """Search steps in order and the end of calibration, with their numbers read."""
    steps = [{"time_ns": float(f["time_ns"]), "dac_code": int(f["dac_code"]), "reading": int(f["reading"]),
              "strobed": f["strobed"] == "1", "kept": f["kept"] == "1"}
             for kind, f in events if kind == "step"]
    done = [f for kind, f in events if kind == "calibrated"]
    if len(done) != 1:
        raise ValueError(f"expected one calibration, found {len(done)}")
    done = {"time_ns": float(done[0]["time_ns"]), "dac_code": int(done[0]["dac_code"]),
            "timeout": done[0]["timeout"] == "1"}
    if any(step["time_ns"] > done["time_ns"] for step in steps):
        raise ValueError("a search step follows the end of calibration")
    return steps, done


def conversions(events, photons_ns, stops_ns):
    """Interval and code of every conversion after calibration, with the strobe's own decode as a check."""
    calibrated = [float(f["time_ns"]) for kind, f in events if kind == "calibrated"]
    if len(calibrated) != 1:
        raise ValueError(f"expected one calibration, found {len(calibrated)}")
    strobes = [f for kind, f in events if kind == "strobe" and f["valid"] == "1" and float(f["time_ns"]) > calibrated[0]]
    results = [f for kind, f in events if kind == "result"]
    if len(strobes) != len(results):
        raise ValueError(f"{len(strobes)} valid strobes but {len(results)} results")

    photons_ns = np.sort(np.asarray(photons_ns, dtype=float))
    stops_ns = np.sort(np.asarray(stops_ns, dtype=float))
    rows = []
    for strobe, result in zip(strobes, results):
        strobe_ns = float(strobe["time_ns"])
        earlier_stops = stops_ns[stops_ns < strobe_ns]
        if len(earlier_stops) == 0:
            raise ValueError(f"strobe at {strobe_ns} ns follows no stop")
        stop_ns = earlier_stops[-1]
        earlier_photons = photons_ns[photons_ns < stop_ns]
        if len(earlier_photons) == 0:
            raise ValueError(f"stop at {stop_ns} ns follows no photon")
        fine, _ = fine_code([int(bit) for bit in reversed(strobe["q"])])
        expected = channel_code(int(strobe["count"]), fine, strobe["ovf"] == "1")
        code = int(result["code"])
        if code != expected:
            raise ValueError(f"logic gave code {code} where the strobed state decodes to {expected}")
        rows.append((stop_ns - earlier_photons[-1], code, result["bubble"] == "1"))

    armed = photons_ns[photons_ns > calibrated[0]]
    if len(rows) != len(armed):
        raise ValueError(f"{len(armed)} photons after calibration but {len(rows)} conversions")
    return rows


def figures(rows):
    intervals = np.array([row[0] for row in rows])
    codes = np.array([row[1] for row in rows])
    pairs = [(i, j) for i in range(len(rows)) for j in range(len(rows))
             if abs(intervals[j] - intervals[i] - PAIR_SPACING_NS) < PAIR_TOLERANCE_NS]
    if len(pairs) != 1:
        raise ValueError(f"need exactly one pair of intervals {PAIR_SPACING_NS} ns apart, found {len(pairs)}")
    first, second = pairs[0]
    return {
        "code_error_lsb": endpoint_error(intervals, codes),
        "code_error_lsq_lsb": least_squares_error(intervals, codes),
        "lsb_ps": 1000.0 * pair_lsb(intervals[first], intervals[second], codes[first], codes[second]),
        "bubbles": int(sum(row[2] for row in rows)),
    }
