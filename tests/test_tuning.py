import numpy as np
import pytest

from measure import tuning

STEP = 1e-12
HEADER = "time v(run) v(xcore.p0) v(xcore.p1) v(xcore.p2) v(xcore.p3)"


def johnson(moments, stop, vdd=1.2, ramp=10e-12):
    """Time, run and four true phases whose Johnson transitions fall at the given moments.

    Transition k raises phase k mod 4 in the first half of each group of eight
    and lowers it in the second, starting from all phases low, as the ring
    leaves its reset state.
    """
    time = np.arange(0.0, stop, STEP)
    run = vdd * np.clip((time - 0.5e-9) / ramp, 0.0, 1.0)
    phases = np.zeros((4, len(time)))
    for index, moment in enumerate(moments):
        phase = index % 4
        rising = (index // 4) % 2 == 0
        edge = np.clip((time - moment) / ramp + 0.5, 0.0, 1.0)
        phases[phase] = np.where(time >= moment - ramp / 2, vdd * edge if rising else vdd * (1 - edge), phases[phase])
    return time, run, phases


def write_run(path, time, run, phases):
    rows = np.column_stack([time, run, *phases])
    np.savetxt(path, rows, header=HEADER, comments="")


def test_period_of_a_known_ring():
    moments = 1e-9 + np.arange(120) * 125e-12
    time, run, phases = johnson(moments, 16e-9)
    assert tuning.period(time, phases[0], 0.6) == pytest.approx(1e-9, rel=1e-4)


def test_period_ignores_rises_after_the_window():
    spacing = np.r_[np.full(96, 125e-12), np.full(40, 250e-12)]
    moments = 1e-9 + np.cumsum(spacing)
    time, run, phases = johnson(moments, 24e-9)
    assert tuning.period(time, phases[0], 0.6, end=12e-9) == pytest.approx(1e-9, rel=1e-4)


def test_too_few_rises_fail():
    moments = 1e-9 + np.arange(40) * 125e-12
    time, run, phases = johnson(moments, 7e-9)
    with pytest.raises(ValueError):
        tuning.period(time, phases[0], 0.6)


def test_steps_are_frequency_steps_to_the_next_code_up():
    periods = {16: 0.99e-9, 0: 1.2e-9, 15: 1.0e-9, 1: 1.18e-9}
    steps = tuning.steps(periods)
    assert sorted(steps) == [0, 15]
    assert steps[0] == pytest.approx(100 * (1.2 / 1.18 - 1))
    assert steps[15] == pytest.approx(100 * (1.0 / 0.99 - 1))


def test_monotonic_catches_a_swap_in_either_place():
    falling = {0: 1.2e-9, 1: 1.19e-9, 15: 1.0e-9, 16: 0.99e-9}
    assert tuning.monotonic(falling) == 1
    swapped_step = {**falling, 1: 1.21e-9}
    assert tuning.monotonic(swapped_step) == 0
    swapped_codes = {**falling, 15: 1.19e-9, 1: 1.0e-9}
    assert tuning.monotonic(swapped_codes) == 0


def test_start_bend_of_a_known_lag():
    lsb = 125e-12
    index = np.arange(120)
    lag = -0.8 * np.exp(-index / 6.0)
    moments = 1.5e-9 + (index + lag) * lsb
    time, run, phases = johnson(moments, 18e-9)
    start, found = tuning.transitions(time, run, phases, 0.6)
    assert len(found) == len(moments)
    bend, stretch = tuning.start_bend(found)
    assert bend == pytest.approx(0.8 * np.exp(-2 / 6.0), abs=0.02)
    assert stretch == pytest.approx(100 * (lag[8] - lag[0]) / 8, abs=0.2)


def test_no_bend_on_a_steady_ring():
    moments = 1.5e-9 + np.arange(120) * 125e-12
    time, run, phases = johnson(moments, 18e-9)
    _, found = tuning.transitions(time, run, phases, 0.6)
    bend, stretch = tuning.start_bend(found)
    assert bend == pytest.approx(0.0, abs=0.01)
    assert stretch == pytest.approx(0.0, abs=0.05)


def test_run_must_rise_once():
    moments = 1.5e-9 + np.arange(60) * 125e-12
    time, run, phases = johnson(moments, 10e-9)
    twice = np.where(time > 4e-9, 0.0, run) + np.where(time > 5e-9, 1.2, 0.0)
    with pytest.raises(ValueError):
        tuning.transitions(time, twice, phases, 0.6)


def test_read_run_round_trip_and_garbled_input(tmp_path):
    moments = 1e-9 + np.arange(40) * 125e-12
    time, run, phases = johnson(moments, 6e-9)
    good = tmp_path / "tuning_0"
    write_run(good, time[::10], run[::10], phases[:, ::10])
    read_time, read_run, read_phases = tuning.read_run(good)
    assert read_phases.shape == (4, len(time[::10]))
    assert read_run[-1] == pytest.approx(1.2)

    renamed = tmp_path / "renamed"
    renamed.write_text(good.read_text().replace("v(xcore.p3)", "v(xcore.p7)"))
    with pytest.raises(ValueError):
        tuning.read_run(renamed)

    broken = tmp_path / "broken"
    lines = good.read_text().splitlines()
    lines[5] = lines[5].replace(lines[5].split()[2], "nan")
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        tuning.read_run(broken)

    with pytest.raises(OSError):
        tuning.read_run(tmp_path / "missing")
