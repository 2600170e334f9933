import re
import subprocess
from pathlib import Path

import numpy as np

from measure import dnl
from measure.codes import channel_code, fine_code
from measure.waves import crossings, read_named

ROOT = Path(__file__).resolve().parent.parent
CODES = 64
PHASES = 8
PERIOD_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]
FIRST_RISE = 3
LAST_RISE = 7
SKEW_PERIODS = 20
TARGET_PERIOD_NS = 1.0
CAL_FIT_NS = 30.0
READ_AFTER_STROBE_NS = 0.3
SETTLE_NS = 1.0
SCALARS = ["bend_count", "start_latency_hit", "start_latency_cal", "stop_latency_stop",
           "stop_latency_cal", "freeze_to_sample", "freeze_to_strobe", "freeze_to_reset",
           "freeze_to_ready"]
PINS = ["v(cal_start)", "v(cal_stop)", "v(stop)", "v(xdut.hit)", "v(xdut.run)", "v(xdut.sample)",
        "v(strobe)", "v(valid)", "v(xdut.xseq.done)"]
RING = [f"v(xdut.xcore.p{k})" for k in range(PHASES)]
CORE_RING = [f"v(xcore.p{k})" for k in range(PHASES)]
OUTPUTS = [f"v(q{k})" for k in range(PHASES)] + [f"v(c{k})" for k in range(8)] + ["v(ovf)"]
BIAS_LINE = re.compile(r"^model_bias code=(\d+) vbn=(\S+) vbp=(\S+)\s*$")


# decks and simulation

def write_deck(template, folder, header, netlist, params=None):
    """A runnable deck in folder from a committed template: its title line, the
    corner's header and netlist, the given .param lines, then the template's body."""
    lines = Path(template).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise ValueError(f"{template}: no title line")
    text = [lines[0], f".include {header}", f".include {netlist}"]
    text += [f".param {name}={value}" for name, value in (params or {}).items()]
    text += [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    deck = Path(folder) / Path(template).name
    deck.write_text("\n".join(text) + "\n")
    return deck


def simulate(deck, outputs):
    """Run ngspice on a deck in its own folder; a failed run or a missing output raises."""
    deck = Path(deck)
    log = deck.with_suffix(".log")
    errors = deck.with_suffix(".err")
    with open(log, "w") as out, open(errors, "w") as err:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ValueError(f"{deck.name}: ngspice exited with {result.returncode}, see {log}")
    for line in (text + errors.read_text(errors="replace")).splitlines():
        if line.startswith("Error") or "simulation(s) aborted" in line or "Simulation interrupted" in line:
            raise ValueError(f"{deck.name}: {line.strip()}")
    for name in outputs:
        if not (deck.parent / name).is_file():
            raise ValueError(f"{deck.name}: no {name} written, see {log}")
    return text


read_waves = read_named


# period at every code

def bias_points(text):
    """vbn at each of the 64 codes from the model_bias lines of the bias deck."""
    points = {}
    for line in text.splitlines():
        match = BIAS_LINE.match(line.strip())
        if match:
            code = int(match.group(1))
            if code in points:
                raise ValueError(f"bias of code {code} given twice")
            points[code] = float(match.group(2))
    if sorted(points) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(points))
        raise ValueError(f"no bias line for codes {missing}")
    return points


def period(time, wave, level):
    """Mean period from the third to the seventh rise, after the start of the ring."""
    rises = crossings(time, wave, level, "rise")
    if len(rises) < LAST_RISE:
        raise ValueError(f"{len(rises)} rises, {LAST_RISE} needed")
    return (rises[LAST_RISE - 1] - rises[FIRST_RISE - 1]) / (LAST_RISE - FIRST_RISE)


def natural_spline(knots, values, points):
    """Natural cubic spline through (knots, values), evaluated at points inside the knots."""
    knots = np.asarray(knots, dtype=float)
    values = np.asarray(values, dtype=float)
    points = np.asarray(points, dtype=float)
    if len(knots) < 3 or len(knots) != len(values):
        raise ValueError("a spline needs three knots or more, one value each")
    if np.any(np.diff(knots) <= 0):
        raise ValueError("spline knots must increase")
    if np.any(points < knots[0]) or np.any(points > knots[-1]):
        raise ValueError("spline evaluated outside its knots")
    width = np.diff(knots)
    slope = np.diff(values) / width
    count = len(knots)
    matrix = np.zeros((count, count))
    right = np.zeros(count)
    matrix[0, 0] = matrix[-1, -1] = 1.0
    for i in range(1, count - 1):
        matrix[i, i - 1] = width[i - 1]
        matrix[i, i] = 2 * (width[i - 1] + width[i])
        matrix[i, i + 1] = width[i]
        right[i] = 6 * (slope[i] - slope[i - 1])
    curvature = np.linalg.solve(matrix, right)
    index = np.clip(np.searchsorted(knots, points, side="right") - 1, 0, count - 2)
    left, span = knots[index], width[index]
    a = (knots[index + 1] - points) / span
    b = (points - left) / span
    return (a * values[index] + b * values[index + 1]
            + ((a ** 3 - a) * curvature[index] + (b ** 3 - b) * curvature[index + 1]) * span ** 2 / 6)


def code_periods(bias, measured):
    """Period at every code from the periods measured at a few codes, interpolated
    as ring frequency against vbn, which the dac sets at every code."""
    if len(measured) < 3:
        raise ValueError("periods at three codes or more are needed")
    codes = sorted(measured, key=lambda code: bias[code])
    knots = [bias[code] for code in codes]
    frequency = natural_spline(knots, [1.0 / measured[code] for code in codes],
                               [bias[code] for code in range(CODES)])
    periods = {code: 1.0 / frequency[code] for code in range(CODES)}
    for code in measured:
        periods[code] = measured[code]
    return periods


# phase boundaries

def skews(time, phases, level, periods=SKEW_PERIODS):
    """Period and the offset of each fine code's boundary from its ideal place, in LSB,
    with a mean of zero, from the ring's pair crossings over the last whole periods."""
    moments, codes = dnl.transitions(time, phases, level)
    length, values = dnl.fine_dnl(moments, codes, periods)
    offsets = np.concatenate([[0.0], np.cumsum(values)[:-1]])
    return length, offsets - offsets.mean()


# latencies

def single_edge(time, wave, level, edge, name):
    times = crossings(time, wave, level, edge)
    if len(times) != 1:
        raise ValueError(f"{name} has {len(times)} {edge} edges, one expected")
    return times[0]


def edges(time, wave, level, edge, name, count):
    times = crossings(time, wave, level, edge)
    if len(times) != count:
        raise ValueError(f"{name} has {len(times)} {edge} edges, {count} expected")
    return times


def first_after(time, wave, level, edge, name, moments):
    """The first edge of a wave after each of the given moments; an edge before the
    first moment, such as the settling from the operating point, is passed over."""
    times = crossings(time, wave, level, edge)
    found = []
    for moment in moments:
        later = times[times > moment]
        if len(later) == 0:
            raise ValueError(f"{name} has no {edge} edge after {moment * 1e9:.3f} ns")
        found.append(later[0])
    return np.array(found)


def reading_at(time, outputs, moment, level):
    """Channel code from q, count and ovf read at a moment."""
    bits = [int(np.interp(moment, time, wave) > level) for wave in outputs]
    fine, bubble = fine_code(bits[:PHASES])
    count = sum(bit << index for index, bit in enumerate(bits[PHASES:PHASES + 8]))
    return channel_code(count, fine, bool(bits[-1])), bubble


def ring_transitions(time, ring, level, start, end):
    """Transition times of one run, numbered from 1, between run rising and falling."""
    inside = (time >= start) & (time <= end)
    moments, codes = dnl.transitions(time[inside], ring[:, inside], level)
    if len(codes) == 0 or codes[0] != 1:
        raise ValueError(f"the run at {start * 1e9:.3f} ns does not start with fine code 1")
    return moments


def fit_line(moments, skew, numbers):
    """Origin and LSB of the line through the given transitions, skews taken out."""
    step = np.polyfit(numbers, moments[numbers - 1], 1)[0]
    for _ in range(3):
        shifted = moments[numbers - 1] - skew[numbers % PHASES] * step
        step, origin = np.polyfit(numbers, shifted, 1)
    return origin, step


def channel_params(pins_file, ring_file, outputs_file, skew, vdd):
    """Latencies, the freeze offset, the start bend and the delays after the freeze
    from the channel run: one calibration run, then one conversion."""
    level = vdd / 2
    time, pins = read_waves(pins_file, PINS)
    cal_start, cal_stop, stop, hit, run, sample, strobe, valid, done = pins
    ring_time, ring = read_waves(ring_file, RING)
    out_time, outputs = read_waves(outputs_file, OUTPUTS)

    t_cal_start = single_edge(time, cal_start, level, "rise", "cal_start")
    t_cal_stop = single_edge(time, cal_stop, level, "rise", "cal_stop")
    t_stop = single_edge(time, stop, level, "rise", "stop")
    t_hit = single_edge(time, hit, level, "rise", "hit")
    runs = edges(time, run, level, "rise", "run", 2)
    freezes = edges(time, run, level, "fall", "run", 2)
    samples = edges(time, sample, level, "rise", "sample", 2)
    strobes = edges(time, strobe, level, "rise", "strobe", 2)
    resets = edges(time, valid, level, "fall", "valid", 2)
    readies = first_after(time, done, level, "fall", "done", strobes)
    if not (t_cal_start < runs[0] < t_cal_stop < freezes[0] < strobes[0] < t_hit < runs[1] < t_stop
            < freezes[1] < strobes[1]):
        raise ValueError("the edges of the calibration run and the conversion are out of order")

    # calibration run: the line of its last 30 ns, and the bend of every
    # transition from it, which holds the start and the slow drift of the period
    cal_reading, cal_bubble = reading_at(out_time, outputs, strobes[0] + READ_AFTER_STROBE_NS * 1e-9, level)
    moments = ring_transitions(ring_time, ring, level, runs[0] - 50e-12, freezes[0] + SETTLE_NS * 1e-9)
    if abs(len(moments) - cal_reading) > 1:
        raise ValueError(f"{len(moments)} transitions in the calibration run, but the reading is {cal_reading}")
    moments = moments[moments <= freezes[0]]
    count = len(moments)
    numbers = np.arange(1, count + 1)
    late = numbers[moments > freezes[0] - CAL_FIT_NS * 1e-9]
    if len(late) < 8 * PHASES:
        raise ValueError(f"only {len(late)} transitions in the last {CAL_FIT_NS} ns of the calibration run")
    origin, step = fit_line(moments, skew, late)
    bend = (moments - origin) / step - numbers - skew[numbers % PHASES]

    # conversion: its own bend, joined to the calibration run's over the last
    # period of the conversion, and the calibration run's bend after it
    conversion_reading, conversion_bubble = reading_at(out_time, outputs,
                                                       strobes[1] + READ_AFTER_STROBE_NS * 1e-9, level)
    conversion = ring_transitions(ring_time, ring, level, runs[1] - 50e-12, freezes[1] + SETTLE_NS * 1e-9)
    if abs(len(conversion) - conversion_reading) > 1:
        raise ValueError(f"{len(conversion)} transitions in the conversion, but its code is {conversion_reading}")
    conversion = conversion[conversion <= freezes[1]]
    joined = len(conversion)
    if joined < 4 * PHASES:
        raise ValueError(f"only {joined} transitions in the conversion")
    if joined >= count:
        raise ValueError("the conversion is longer than the calibration run whose bend continues it")
    numbers = np.arange(1, joined + 1)
    ideal = (numbers + skew[numbers % PHASES]) * step
    tail = numbers > joined - PHASES
    conversion_origin = np.mean(conversion[tail] - ideal[tail] - bend[numbers[tail] - 1] * step)
    start_bend = (conversion - conversion_origin - ideal) / step
    difference = np.max(np.abs(start_bend - bend[:joined]))
    bend[:joined] = start_bend

    # The freeze follows run's fall by an offset that both readings bound: it
    # lies after the last counted transition and before the next, each taken
    # on its run's line. The offset is the middle of what both allow.
    def cal_line(k):
        return origin + (k + skew[k % PHASES] + bend[min(k, count) - 1]) * step

    def conversion_line(k):
        return conversion_origin + (k + skew[k % PHASES] + bend[min(k, count) - 1]) * step

    bounds = [(cal_line(cal_reading) - freezes[0], cal_line(cal_reading + 1) - freezes[0]),
              (conversion_line(conversion_reading) - freezes[1], conversion_line(conversion_reading + 1) - freezes[1])]
    low = max(bound[0] for bound in bounds)
    high = min(bound[1] for bound in bounds)
    if low < high:
        offset = 0.5 * (low + high)
    else:
        offset = 0.25 * sum(bound[0] + bound[1] for bound in bounds)

    freeze = freezes[1] + offset
    model_code = int(np.sum([conversion_line(k) <= freeze for k in range(1, conversion_reading + 3)]))
    model_reading = int(np.sum([cal_line(k) <= freezes[0] + offset for k in range(1, cal_reading + 3)]))
    bend = list(bend)
    values = {
        "bend_count": count,
        "start_latency_hit": (conversion_origin - t_hit) * 1e9,
        "start_latency_cal": (origin - t_cal_start) * 1e9,
        "stop_latency_stop": (freeze - t_stop) * 1e9,
        "stop_latency_cal": (freezes[0] + offset - t_cal_stop) * 1e9,
        "freeze_to_sample": (samples[1] - freeze) * 1e9,
        "freeze_to_strobe": (strobes[1] - freeze) * 1e9,
        "freeze_to_reset": (resets[1] - freeze) * 1e9,
        "freeze_to_ready": (readies[1] - freeze) * 1e9,
    }
    figures = {
        "cal_reading": cal_reading,
        "cal_model_reading": model_reading,
        "cal_window_ns": (t_cal_stop - t_cal_start) * 1e9,
        "cal_period_ns": 8 * step * 1e9,
        "freeze_offset_ps": offset * 1e12,
        "freeze_window_ps": (high - low) * 1e12,
        "loss_lsb": (t_cal_stop - t_cal_start) / step - cal_reading,
        "conversion_interval_ns": (t_stop - t_hit) * 1e9,
        "conversion_code": conversion_reading,
        "conversion_model_code": model_code,
        "start_difference_lsb": float(difference),
        "bubbles": int(cal_bubble) + int(conversion_bubble),
        "dead_ns": (readies[1] - t_stop) * 1e9,
        "cal_dead_ns": (readies[0] - t_cal_stop) * 1e9,
    }
    return values, bend, figures


# parameter table

def write_table(path, periods, skew, scalars, bend, note):
    """The model's parameter table, one 'name index value' line an entry."""
    lines = [f"# {note}"]
    lines += [f"period {code} {periods[code]:.9g}" for code in range(CODES)]
    lines += [f"skew {phase} {skew[phase]:.6g}" for phase in range(PHASES)]
    lines += [f"{name} 0 {scalars[name]:.9g}" for name in SCALARS]
    lines += [f"bend {k} {value:.6g}" for k, value in enumerate(bend, start=1)]
    if int(scalars["bend_count"]) != len(bend):
        raise ValueError(f"bend_count {scalars['bend_count']} but {len(bend)} bend values")
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Entries of a parameter table as {(name, index): value}; a line that is not
    'name index value' or a repeated entry raises."""
    entries = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise ValueError(f"{path} line {number}: not 'name index value': {line!r}")
        try:
            key, value = (fields[0], int(fields[1])), float(fields[2])
        except ValueError:
            raise ValueError(f"{path} line {number}: not 'name index value': {line!r}") from None
        if key in entries:
            raise ValueError(f"{path} line {number}: {key[0]} {key[1]} given twice")
        entries[key] = value
    for code in range(CODES):
        if ("period", code) not in entries:
            raise ValueError(f"{path}: no period {code}")
    return entries


# the whole characterisation

def characterise(folder, header, netlist, vdd, corner, log=print):
    """Characterise the channel's netlist at one corner and write model.params in folder."""
    folder = Path(folder)
    level = vdd / 2

    bias = bias_points(simulate(write_deck(ROOT / "benches/model_bias.sp", folder, header, netlist), []))
    simulate(write_deck(ROOT / "benches/model_codes.sp", folder, header, netlist),
             [f"model_code_{code}" for code in PERIOD_CODES])
    measured = {}
    for code in PERIOD_CODES:
        time, (wave,) = read_waves(folder / f"model_code_{code}", ["v(xcore.p0)"])
        measured[code] = period(time, wave, level)
        log(f"period_c{code}_ns = {measured[code] * 1e9:.6f}")
    periods = code_periods(bias, measured)

    code = min(range(CODES), key=lambda c: abs(periods[c] * 1e9 - TARGET_PERIOD_NS))
    log(f"char_code = {code}")
    tend = 0.5e-9 + (SKEW_PERIODS + 4) * periods[code] * 1.1
    simulate(write_deck(ROOT / "benches/model_phases.sp", folder, header, netlist,
                        {"dac_code": code, "tend": f"{tend:.4g}"}), ["model_phases.txt"])
    time, phases = read_waves(folder / "model_phases.txt", CORE_RING)
    skew_period, skew = skews(time, phases, level)
    log(f"skew_period_ns = {skew_period * 1e9:.6f}")
    for phase, value in enumerate(skew):
        log(f"skew_{phase}_lsb = {value:.4f}")

    simulate(write_deck(ROOT / "benches/model_channel.sp", folder, header, netlist, {"dac_code": code}),
             ["model_pins.txt", "model_ring.txt", "model_outputs.txt"])
    scalars, bend, figures = channel_params(folder / "model_pins.txt", folder / "model_ring.txt",
                                            folder / "model_outputs.txt", skew, vdd)
    for name, value in figures.items():
        log(f"{name} = {value:.6g}")
    for name in SCALARS:
        log(f"{name} = {scalars[name]:.6g}")

    # The codes deck reads each period just after the ring starts, while the
    # channel's calibration line spans its last 30 ns, so the table is scaled
    # by their ratio at the characterised code.
    scale = figures["cal_period_ns"] / (periods[code] * 1e9)
    log(f"period_scale = {scale:.6f}")
    periods = {c: p * scale * 1e9 for c, p in periods.items()}
    path = folder / "model.params"
    write_table(path, periods, skew, scalars, bend,
                f"kengro model parameters at corner {corner}, written by measure.model_char")
    return path, code, figures
