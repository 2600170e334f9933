import numpy as np
import pytest

from measure import calibration
from measure.channel import parse_log, search

VDD = 1.2
STEP_NS = 0.01


def pulses(time_ns, edges_ns, width_ns):
    wave = np.zeros_like(time_ns)
    for edge in edges_ns:
        wave[(time_ns >= edge) & (time_ns < edge + width_ns)] = VDD
    return wave


def square(time_ns, start_ns, stop_ns, period_ns, duty=0.5):
    phase = np.mod(time_ns - start_ns, period_ns)
    inside = (time_ns > start_ns) & (time_ns < stop_ns)
    return np.where(inside & (phase < duty * period_ns), VDD, 0.0)


def test_windows_known_answer():
    time = np.arange(0.0, 400.0, STEP_NS)
    start = pulses(time, [85.0, 205.0], 20.0)
    stop = pulses(time, [165.0, 285.0], 20.0)
    runs = calibration.windows(time * 1e-9, start, stop, VDD / 2)
    assert [round(a, 2) for a, b in runs] == [85.0, 205.0]
    assert [round(b - a, 2) for a, b in runs] == [80.0, 80.0]


def test_window_without_its_cal_stop_fails():
    time = np.arange(0.0, 400.0, STEP_NS)
    start = pulses(time, [85.0, 205.0], 20.0)
    with pytest.raises(ValueError):
        calibration.windows(time * 1e-9, start, pulses(time, [165.0], 20.0), VDD / 2)
    with pytest.raises(ValueError):
        calibration.windows(time * 1e-9, start, pulses(time, [60.0, 180.0], 20.0), VDD / 2)


def test_period_known_answer_and_not_the_falling_edges():
    time = np.arange(0.0, 120.0, STEP_NS)
    tap0 = square(time, 10.3, 90.0, 1.25, duty=0.3)
    assert calibration.period(time * 1e-9, tap0, VDD / 2, 10.0, 90.0) == pytest.approx(1.25, abs=1e-6)
    tap0 = square(time, 10.3, 90.0, 0.625)
    assert calibration.period(time * 1e-9, tap0, VDD / 2, 10.0, 90.0) == pytest.approx(0.625, abs=1e-6)


def test_period_skips_the_slow_first_periods():
    time = np.arange(0.0, 120.0, STEP_NS)
    first = square(time, 10.3, 10.3 + 3 * 1.2, 1.2)
    rest = square(time, 10.3 + 3 * 1.2, 90.0, 1.0)
    assert calibration.period(time * 1e-9, np.maximum(first, rest), VDD / 2, 10.0, 90.0) == pytest.approx(1.0, abs=1e-6)


def test_period_without_enough_edges_fails():
    time = np.arange(0.0, 120.0, STEP_NS)
    tap0 = square(time, 10.3, 20.0, 1.0)
    with pytest.raises(ValueError):
        calibration.period(time * 1e-9, tap0, VDD / 2, 10.0, 90.0)


def test_loss_known_answer_and_sign():
    assert calibration.loss(80.0, 1.0, 636) == pytest.approx(4.0)
    assert calibration.loss(80.0, 1.0, 644) == pytest.approx(-4.0)
    assert calibration.loss(80.0, 0.5, 1276) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        calibration.loss(80.0, 0.0, 636)


def step(time_ns, code, reading, strobed=True):
    return {"time_ns": time_ns, "dac_code": code, "reading": reading, "strobed": strobed, "kept": True}


def test_nearest_period_in_either_order():
    entries = [(step(185.0, 32, 636), (85.0, 165.0), 0.98),
               (step(305.0, 48, 560), (205.0, 285.0), 1.19),
               (step(425.0, 40, 610), (325.0, 405.0), 1.05)]
    assert calibration.nearest_target(entries)[0]["dac_code"] == 32
    assert calibration.nearest_target(entries[::-1])[0]["dac_code"] == 32


def test_step_without_a_reading_is_not_taken():
    entries = [(step(185.0, 32, 636, strobed=False), (85.0, 165.0), 1.0),
               (step(305.0, 48, 2047), (205.0, 285.0), 1.0),
               (step(425.0, 40, 610), (325.0, 405.0), 1.2)]
    assert calibration.nearest_target(entries)[0]["dac_code"] == 40
    with pytest.raises(ValueError):
        calibration.nearest_target(entries[:2])


def test_steps_paired_with_their_runs():
    runs = [(85.0 + 120 * k, 165.0 + 120 * k) for k in range(6)]
    steps = [step(185.0 + 120 * k, 32, 636) for k in range(6)]
    paired = calibration.step_runs(steps[::-1], runs)
    assert [run[0] for _, run in paired] == [85.0 + 120 * k for k in range(6)]
    with pytest.raises(ValueError):
        calibration.step_runs(steps[:5], runs)
    with pytest.raises(ValueError):
        calibration.step_runs([step(150.0, 32, 636)] + steps[1:], runs)


SEARCH_LOG = """\
kengro step time_ns=185.000 dac_code=32 reading=636 strobed=1 kept=1
kengro step time_ns=305.000 dac_code=48 reading=700 strobed=1 kept=0
kengro calibrated time_ns=805.000 dac_code=32 cal_code=636 timeout=0
"""


def test_search_lines_read():
    steps, done = search(parse_log(SEARCH_LOG))
    assert [s["dac_code"] for s in steps] == [32, 48]
    assert [s["kept"] for s in steps] == [True, False]
    assert done == {"time_ns": 805.0, "dac_code": 32, "timeout": False}


def test_garbled_or_misplaced_search_lines_fail():
    with pytest.raises(ValueError):
        parse_log("kengro step time_ns=185.000 dac_code=32 reading=636\n")
    with pytest.raises(ValueError):
        search(parse_log(SEARCH_LOG.replace("805.000", "200.000")))
    with pytest.raises(ValueError):
        search(parse_log(SEARCH_LOG.replace("kengro calibrated", "other calibrated")))
