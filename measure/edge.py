import re

from measure.codes import channel_code, fine_code

STEP = re.compile(r"^edge step (.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")
# stops this close to the code step resolve as slowly as the keeper's time
# constant allows, so they stand outside the sizing of the sample delay
NEAR_STEP_PS = 8.0
FIELDS = {"offset_ps", "q", "count", "ovf", "valid", "hold_ns", "resolve_ns", "settle_ns"}


def level(voltage, vdd):
    """Logic level of a sampled output, or None where it sits between 20% and 80% of vdd."""
    if voltage > 0.8 * vdd:
        return 1
    if voltage < 0.2 * vdd:
        return 0
    return None


def parse_steps(text, vdd):
    steps = []
    for line in text.splitlines():
        match = STEP.match(line.strip())
        if not match:
            continue
        fields = dict(FIELD.findall(match.group(1)))
        if set(fields) != FIELDS:
            raise ValueError(f"garbled edge line: {line!r}")
        q = [level(float(v), vdd) for v in fields["q"].split(",")]
        count = [level(float(v), vdd) for v in fields["count"].split(",")]
        if len(q) != 8 or len(count) != 8:
            raise ValueError(f"edge line needs eight phases and eight count bits: {line!r}")
        steps.append({
            "offset_ps": float(fields["offset_ps"]),
            "q": q,
            "count": count,
            "ovf": level(float(fields["ovf"]), vdd),
            "valid": level(float(fields["valid"]), vdd),
            "hold_ns": float(fields["hold_ns"]),
            "resolve_ns": float(fields["resolve_ns"]),
            "settle_ns": float(fields["settle_ns"]),
        })
    return steps


def sweep_figures(steps, expected_steps):
    if len(steps) != expected_steps:
        raise ValueError(f"expected {expected_steps} sweep steps, found {len(steps)}")
    steps = sorted(steps, key=lambda step: step["offset_ps"])
    codes, undecided = [], 0
    for step in steps:
        bits = step["q"] + step["count"] + [step["ovf"], step["valid"]]
        if None in bits or step["valid"] != 1:
            undecided += 1
            codes.append(None)
            continue
        fine, _ = fine_code(step["q"])
        count = sum(bit << index for index, bit in enumerate(step["count"]))
        codes.append(channel_code(count, fine, step["ovf"] == 1))
    decided = [code for code in codes if code is not None]
    if len(decided) < 2:
        raise ValueError("fewer than two decided codes in the sweep")
    jumps = [b - a for a, b in zip(decided, decided[1:])]
    known = [index for index, code in enumerate(codes) if code is not None]
    changes = [(a, b) for a, b in zip(known, known[1:]) if codes[a] != codes[b]]
    if not changes:
        raise ValueError("the sweep holds no code step")
    boundary = 0.5 * (steps[changes[0][0]]["offset_ps"] + steps[changes[0][1]]["offset_ps"])
    outside = [step for step in steps if abs(step["offset_ps"] - boundary) >= NEAR_STEP_PS]
    if not outside:
        raise ValueError("no swept stop lies outside the near-step band")
    resolve = max(step["resolve_ns"] for step in outside)
    settle = min(step["settle_ns"] for step in steps)
    if resolve <= 0 or settle <= 0:
        raise ValueError(f"keeper resolution {resolve} ns and settle delay {settle} ns must be positive")
    return {
        "code_step_max": max(abs(jump) for jump in jumps),
        "monotonic": int(undecided == 0 and all(jump >= 0 for jump in jumps)),
        "undecided": undecided,
        "strobe_hold_ns": min(step["hold_ns"] for step in steps),
        "resolve_ns": resolve,
        "resolve_near_ns": max(step["resolve_ns"] for step in steps),
        "settle_ns": settle,
        "sample_margin_pct": 100.0 * (settle / resolve - 1.0),
        "codes": codes,
    }
