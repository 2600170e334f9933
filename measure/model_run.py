import re
import subprocess
from pathlib import Path

import numpy as np

from measure.channel import parse_log, search as search_steps

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/kengro_model.sv", "rtl/kengro_decode.sv", "rtl/kengro_ctrl.sv", "model/kengro_model_tb.sv"]
CODES = 2048
STEPS = 6
LASER_PERIOD_NS = 256.0
DEAD_LIMIT_NS = 8.0
FRAME_MARGIN_NS = 4.0
HITS_PER_CODE = 64
SEED = 1
READING = re.compile(r"^kengro reading code=(\d+) reading=(\d+) valid=(\d) ovf=(\d) bubble=(\d)$")
HISTOGRAM = re.compile(r"^kengro histogram code=(\d+) hits=(\d+)$")
DENSITY = re.compile(r"^kengro density frames=(\d+) results=(\d+) empty=(\d+) bubbles=(\d+) overflows=(\d+)$")


def compile_model(folder):
    """The model's testbench with the logic, compiled into folder."""
    target = Path(folder) / "kengro_model_tb.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "kengro_model_tb"]
                            + [str(ROOT / source) for source in SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"iverilog failed: {result.stderr.strip()}")
    return target


def simulate(folder, params, *arguments):
    """Output of one testbench run; a fatal message, a crash or a missing end raises."""
    folder = Path(folder)
    target = folder / "kengro_model_tb.vvp"
    if not target.is_file():
        target = compile_model(folder)
    result = subprocess.run(["vvp", "-n", str(target), f"+params={Path(params).resolve()}", *arguments],
                            cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "kengro done" not in text:
        lines = [line for line in text.splitlines() if line.strip()][-3:]
        raise ValueError(f"model run {' '.join(arguments)} failed: {' | '.join(lines)}")
    return text


def search(params, folder):
    """The logic's calibration search on the model.

    params is the path of a parameter table and folder a working folder for the
    compiled testbench. Returns a dict with 'codes', 'readings' and 'kept' (the six
    trial codes, their readings and whether each trial bit was kept, in search
    order), 'final_code' (the DAC code at the end of calibration) and 'timeout'.
    """
    steps, done = search_steps(parse_log(simulate(folder, params, "+mode=search")))
    if len(steps) != STEPS:
        raise ValueError(f"{len(steps)} search steps, {STEPS} expected")
    if not all(step["strobed"] for step in steps):
        raise ValueError("a search step of the model had no strobe")
    return {
        "codes": [step["dac_code"] for step in steps],
        "readings": [step["reading"] for step in steps],
        "kept": [step["kept"] for step in steps],
        "final_code": done["dac_code"],
        "timeout": done["timeout"],
    }


def reading(params, code, folder):
    """The model's calibration reading at a fixed DAC code.

    params is the path of a parameter table, code the DAC code (0 to 63) and
    folder a working folder. The model is driven as the logic drives it in one
    search step (clear, cal_start on a reference edge, cal_stop four periods
    later). Returns the reading as the logic takes it: 8 count + fine code, or
    2047 on an overflow.
    """
    text = simulate(folder, params, "+mode=reading", f"+code={int(code)}")
    found = [READING.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise ValueError(f"expected one reading line, found {len(found)}")
    match = found[0]
    if int(match.group(1)) != int(code) or match.group(3) != "1":
        raise ValueError(f"reading line does not belong to a valid run at code {code}")
    return int(match.group(2))


def frame_ns(dead_ns):
    """Frame of the code density: the full range, the dead-time limit and a margin."""
    if not 0 < dead_ns < DEAD_LIMIT_NS:
        raise ValueError(f"dead time {dead_ns} ns is not below the {DEAD_LIMIT_NS} ns that the frame allows")
    return LASER_PERIOD_NS + DEAD_LIMIT_NS + FRAME_MARGIN_NS


def photons(frames, frame, seed=SEED):
    """Photon times within their frames, stratified: the frame is cut into as many
    slots as there are frames, each frame takes one slot in a seeded random order,
    and its photon is uniform within that slot."""
    if frames < 1 or frame <= 0:
        raise ValueError("need at least one frame of positive length")
    generator = np.random.default_rng(seed)
    slots = generator.permutation(frames)
    return (slots + generator.random(frames)) * frame / frames


def histogram(text):
    """Hits a code and the run's counts from the density run's output."""
    hits = np.zeros(CODES, dtype=int)
    counts = None
    for line in text.splitlines():
        line = line.strip()
        match = HISTOGRAM.match(line)
        if match:
            code = int(match.group(1))
            if not 0 <= code < CODES or hits[code]:
                raise ValueError(f"histogram line out of range or repeated: {line!r}")
            hits[code] = int(match.group(2))
            continue
        match = DENSITY.match(line)
        if match:
            if counts is not None:
                raise ValueError("two density summaries")
            counts = dict(zip(["frames", "results", "empty", "bubbles", "overflows"], map(int, match.groups())))
    if counts is None:
        raise ValueError("no density summary")
    if hits.sum() != counts["results"]:
        raise ValueError(f"histogram holds {hits.sum()} hits for {counts['results']} results")
    return hits, counts


def endpoint_inl(hits):
    """DNL of codes 1 to 2046 and end-point INL of the transitions 1 to 2047, in LSB.

    Code 0 collects every interval below the first transition and code 2047 every
    one past the range (the overflow), so both are left out: the inner codes'
    widths are their hits, and the line runs through transitions 1 and 2047.
    """
    hits = np.asarray(hits, dtype=float)
    if hits.shape != (CODES,):
        raise ValueError(f"need {CODES} code counts")
    inner = hits[1:CODES - 1]
    if np.any(inner <= 0):
        missing = np.nonzero(inner <= 0)[0] + 1
        raise ValueError(f"codes without hits: {missing[:8].tolist()}")
    lsb = inner.mean()
    dnl = inner / lsb - 1
    transitions = np.concatenate([[0.0], np.cumsum(inner)]) / lsb
    inl = transitions - np.arange(len(transitions))
    return dnl, inl


def density(params, folder, dead_ns, hits_per_code=HITS_PER_CODE, seed=SEED):
    """Code density over the whole range after the model's own search."""
    folder = Path(folder)
    frame = frame_ns(dead_ns)
    frames = int(np.ceil(hits_per_code * CODES * frame / LASER_PERIOD_NS))
    offsets = photons(frames, frame, seed)
    path = folder / "model_photons.txt"
    np.savetxt(path, offsets, fmt="%.6f")
    text = simulate(folder, params, "+mode=density", f"+photons={path.name}", f"+frame={frame:.6f}")
    hits, counts = histogram(text)
    if counts["frames"] != frames:
        raise ValueError(f"{counts['frames']} frames run, {frames} written")
    dnl, inl = endpoint_inl(hits)
    return {"frame_ns": frame, "frames": frames, "hits": hits, "counts": counts, "dnl": dnl, "inl": inl,
            "steps": search_steps(parse_log(text))}
