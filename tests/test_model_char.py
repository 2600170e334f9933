import numpy as np
import pytest

from measure import model_char

STEP = 1e-12
LSB = 125e-12


def ring(moments, stop, vdd=1.2, ramp=10e-12):
    """Time and the eight phases of a ring leaving its reset state, transition k
    (from 1) at moments[k - 1]: code k mod 8 starts with p(k) rising and
    p(k + 4) falling."""
    time = np.arange(0.0, stop, STEP)
    phases = np.zeros((8, len(time)))
    phases[[0, 5, 6, 7]] = vdd
    for number, moment in enumerate(moments, start=1):
        edge = np.clip((time - moment) / ramp + 0.5, 0.0, 1.0)
        rising, falling = number % 8, (number + 4) % 8
        after = time >= moment - ramp / 2
        phases[rising] = np.where(after, vdd * edge, phases[rising])
        phases[falling] = np.where(after, vdd * (1 - edge), phases[falling])
    return time, phases


def boundaries(count, offsets, start=1e-9, lsb=LSB):
    numbers = np.arange(1, count + 1)
    return start + (numbers + np.asarray(offsets)[numbers % 8]) * lsb


def test_period_skips_the_start():
    # first two periods 10% long, then exactly 1 ns
    rises = np.r_[1.1e-9, 2.2e-9, 2.2e-9 + 1e-9 * np.arange(1, 8)]
    time = np.arange(0.0, 11e-9, STEP)
    wave = np.zeros_like(time)
    for rise in rises:
        wave = np.where((time >= rise) & (time < rise + 0.5e-9), 1.2, wave)
    assert model_char.period(time, wave, 0.6) == pytest.approx(1e-9, rel=1e-4)


def test_period_needs_seven_rises():
    time = np.arange(0.0, 6e-9, STEP)
    wave = np.where((time % 1e-9) < 0.5e-9, 1.2, 0.0)
    with pytest.raises(ValueError):
        model_char.period(time, wave, 0.6)


def test_spline_is_exact_on_a_line_and_at_its_knots():
    knots = np.array([0.1, 0.3, 0.35, 0.6, 0.9])
    values = 2.0 - 3.0 * knots
    points = np.linspace(0.1, 0.9, 17)
    assert model_char.natural_spline(knots, values, points) == pytest.approx(2.0 - 3.0 * points)
    curved = 1.0 / knots
    assert model_char.natural_spline(knots, curved, knots) == pytest.approx(curved)


def test_spline_refuses_points_outside_and_unsorted_knots():
    with pytest.raises(ValueError):
        model_char.natural_spline([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], [2.5])
    with pytest.raises(ValueError):
        model_char.natural_spline([0.0, 2.0, 1.0], [0.0, 1.0, 2.0], [0.5])


def test_code_periods_follow_the_bias_between_measured_codes():
    # frequency of a starved ring, a + b i, with a current that grows with vbn squared
    bias = {code: 0.55 + 0.0014 * code - 2e-6 * code ** 2 for code in range(64)}

    def true_period(code):
        current = (bias[code] - 0.35) ** 2
        return 1.0 / (0.2e9 + 2.2e10 * current)

    measured = {code: true_period(code) for code in model_char.PERIOD_CODES}
    periods = model_char.code_periods(bias, measured)
    for code in range(64):
        assert periods[code] == pytest.approx(true_period(code), rel=2e-4)
    assert periods[16] == measured[16]


def test_bias_points_need_every_code_once():
    lines = [f"model_bias code={code} vbn={0.5 + code * 1e-3} vbp=0.6" for code in range(64)]
    assert model_char.bias_points("\n".join(lines))[10] == pytest.approx(0.51)
    with pytest.raises(ValueError):
        model_char.bias_points("\n".join(lines[:-1]))
    with pytest.raises(ValueError):
        model_char.bias_points("\n".join(lines + lines[:1]))
    with pytest.raises(ValueError):
        model_char.bias_points("\n".join(lines[:5] + ["model_bias code=5 vbn=0.5x vbp=0.6"] + lines[6:]))


def test_skews_place_a_late_boundary():
    offsets = np.zeros(8)
    offsets[3] = 0.2
    offsets[6] = -0.1
    moments = boundaries(8 * 24, offsets)
    time, phases = ring(moments, moments[-1] + 0.3e-9)
    length, skew = model_char.skews(time, phases, 0.6)
    assert length == pytest.approx(8 * LSB, rel=1e-4)
    expected = offsets - offsets.mean()
    assert skew == pytest.approx(expected, abs=2e-3)
    assert skew[3] > skew[2] and skew[6] < skew[5]


def test_line_fit_takes_the_skews_out():
    skew = np.array([0.0, 0.1, -0.1, 0.05, 0.0, -0.05, 0.1, -0.1])
    numbers = np.arange(1, 401)
    moments = 3e-9 + (numbers + skew[numbers % 8]) * 124e-12
    origin, step = model_char.fit_line(moments, skew, numbers[100:])
    assert step == pytest.approx(124e-12, rel=1e-6)
    assert origin == pytest.approx(3e-9, abs=1e-15)


def test_reading_decodes_q_count_and_overflow():
    time = np.array([0.0, 1.0])
    # q0 q1 high, q2 q3 low, complements, count 5
    levels = [1, 1, 0, 0, 0, 0, 1, 1] + [1, 0, 1, 0, 0, 0, 0, 0] + [0]
    outputs = np.array([[1.2 * bit] * 2 for bit in levels])
    assert model_char.reading_at(time, outputs, 0.5, 0.6) == (8 * 5 + 1, False)
    outputs[-1] = 1.2
    assert model_char.reading_at(time, outputs, 0.5, 0.6)[0] == 2047


def table_entries(bend=(0.1, 0.05)):
    periods = {code: 1.2e-9 - code * 7e-12 for code in range(64)}
    scalars = dict.fromkeys(model_char.SCALARS, 1.0)
    scalars["bend_count"] = len(bend)
    return periods, np.linspace(-0.1, 0.1, 8), scalars, list(bend)


def test_table_round_trip(tmp_path):
    periods, skew, scalars, bend = table_entries()
    path = tmp_path / "model.params"
    model_char.write_table(path, periods, skew, scalars, bend, "test table")
    entries = model_char.read_table(path)
    assert entries[("period", 63)] == pytest.approx(periods[63])
    assert entries[("bend", 2)] == pytest.approx(0.05)
    assert entries[("bend_count", 0)] == 2


def test_table_with_a_wrong_bend_count_is_not_written(tmp_path):
    periods, skew, scalars, bend = table_entries()
    scalars["bend_count"] = 3
    with pytest.raises(ValueError):
        model_char.write_table(tmp_path / "model.params", periods, skew, scalars, bend, "test table")


@pytest.mark.parametrize("damage", ["period 3 1.1e-9 extra", "period 3 fast", "skew 2 0.1\nskew 2 0.1"])
def test_garbled_tables_fail(tmp_path, damage):
    periods, skew, scalars, bend = table_entries()
    path = tmp_path / "model.params"
    model_char.write_table(path, periods, skew, scalars, bend, "test table")
    path.write_text(path.read_text() + damage + "\n")
    with pytest.raises(ValueError):
        model_char.read_table(path)


def test_table_without_a_period_fails(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("\n".join(f"period {code} 1e-9" for code in range(63)) + "\n")
    with pytest.raises(ValueError):
        model_char.read_table(path)


def test_waves_with_a_wrong_header_fail(tmp_path):
    path = tmp_path / "model_code_0"
    path.write_text("time v(xcore.p1)\n0 0\n1e-12 0.1\n")
    with pytest.raises(ValueError):
        model_char.read_waves(path, ["v(xcore.p0)"])
    path.write_text("time v(xcore.p0)\n0 0\n0 0.1\n")
    with pytest.raises(ValueError):
        model_char.read_waves(path, ["v(xcore.p0)"])


def test_ring_transitions_are_numbered_from_the_reset_state():
    moments = boundaries(8 * 6, np.zeros(8), start=2e-9)
    time, phases = ring(moments, moments[-1] + 0.5e-9)
    found = model_char.ring_transitions(time, phases, 0.6, 1.9e-9, moments[-1] + 0.2e-9)
    assert len(found) == len(moments)
    assert found == pytest.approx(moments, abs=1e-13)


def test_a_run_that_skips_its_first_code_fails():
    moments = boundaries(8 * 6, np.zeros(8), start=2e-9)
    time, phases = ring(moments, moments[-1] + 0.5e-9)
    with pytest.raises(ValueError):
        model_char.ring_transitions(time, phases, 0.6, moments[0] + 60e-12, moments[-1] + 0.2e-9)


def test_first_edge_after_each_moment():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where((time < 1e-9) | ((time > 4e-9) & (time < 5e-9)) | ((time > 7e-9) & (time < 8e-9)), 1.2, 0.0)
    found = model_char.first_after(time, wave, 0.6, "fall", "done", [3e-9, 6e-9])
    assert found * 1e9 == pytest.approx([5.0, 8.0], abs=0.02)
    with pytest.raises(ValueError):
        model_char.first_after(time, wave, 0.6, "fall", "done", [3e-9, 9e-9])
