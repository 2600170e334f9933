from measure import tuning
from measure.post import run

CODES = [0, 1, 15, 16, 31, 32, 47, 48, 62, 63]
FULL = 64
START_CODES = [0, 63]


def measure(folder, vdd):
    level = vdd / 2
    periods = {}
    for code in CODES + [FULL]:
        time, _, phases = tuning.read_run(folder / f"tuning_{code}")
        periods[code] = tuning.period(time, phases[0], level)
    floor = periods.pop(FULL)

    for code in CODES:
        print(f"period_c{code}_ns = {periods[code] * 1e9:.5f}")
    for code, step in tuning.steps(periods).items():
        print(f"step_c{code}_pct = {step:.4f}")

    bends, stretches = [], []
    for code in START_CODES:
        time, run_wave, phases = tuning.read_run(folder / f"tuning_{code}")
        _, moments = tuning.transitions(time, run_wave, phases, level)
        bend, stretch = tuning.start_bend(moments)
        bends.append(bend)
        stretches.append(stretch)

    print(f"period_code0_ns = {periods[0] * 1e9:.5f}")
    print(f"period_code63_ns = {periods[63] * 1e9:.5f}")
    print(f"step_max_pct = {max(tuning.steps(periods).values()):.4f}")
    print(f"monotonic = {tuning.monotonic(periods)}")
    print(f"floor_ns = {floor * 1e9:.5f}")
    print(f"start_bend_lsb = {max(bends):.4f}")
    print(f"first_stretch_pct = {max(stretches, key=abs):.4f}")


if __name__ == "__main__":
    run("tuning", measure)
