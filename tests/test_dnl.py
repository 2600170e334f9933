import numpy as np
import pytest

from measure import dnl

PERIOD = 1e-9
STEP = PERIOD / 8
EDGE = 40e-12


def ring(periods=24, late=None, start=0.3e-9):
    """Time and q0 to q7 of an ideal ring, with the transition that starts one code delayed."""
    time = np.arange(0, start + (periods + 1) * PERIOD, 1e-12)
    late = late or {}
    waves = []
    for phase in range(8):
        rise_delay = late.get(phase, 0.0)
        fall_delay = late.get((phase + 4) % 8, 0.0)
        knots, levels = [0.0], [0.0]
        for n in range(periods + 1):
            rise = start + n * PERIOD + phase * STEP + rise_delay
            fall = rise - rise_delay + PERIOD / 2 + fall_delay
            knots += [rise - EDGE / 2, rise + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
            levels += [0.0, 1.2, 1.2, 0.0]
        waves.append(np.interp(time, knots, levels))
    return time, np.array(waves)


def write(path, time, waves, names=None):
    names = names or [f"v(q{k})" for k in range(len(waves))]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        np.savetxt(handle, np.column_stack([time] + list(waves)))


def test_even_ring_has_no_dnl():
    moments, codes = dnl.transitions(*ring(), 0.6)
    period, values = dnl.fine_dnl(moments, codes, 20)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert np.max(np.abs(values)) < 1e-4


def test_one_late_transition():
    moments, codes = dnl.transitions(*ring(late={2: 10e-12}), 0.6)
    period, values = dnl.fine_dnl(moments, codes, 20)
    expected = np.zeros(8)
    expected[1], expected[2] = 0.08, -0.08
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert values == pytest.approx(expected, abs=1e-4)
    assert dnl.worst(values) == pytest.approx(0.08, abs=1e-4)


def test_late_rise_alone_counts_half():
    time, waves = ring()
    _, moved = ring(late={5: 10e-12})
    waves[5] = moved[5]
    moments, codes = dnl.transitions(time, waves, 0.6)
    _, values = dnl.fine_dnl(moments, codes, 20)
    assert values[4] == pytest.approx(0.04, abs=1e-4)
    assert values[5] == pytest.approx(-0.04, abs=1e-4)


def test_worst_in_either_order():
    assert dnl.worst([0.1, -0.3, 0.2]) == pytest.approx(0.3)
    assert dnl.worst([0.2, -0.3, 0.1][::-1]) == pytest.approx(0.3)
    assert dnl.worst([-0.05, 0.25]) == pytest.approx(0.25)
    assert dnl.worst([0.25, -0.05]) == pytest.approx(0.25)


def test_file_round_trip(tmp_path):
    path = tmp_path / "dnl_q.txt"
    write(path, *ring(late={6: -10e-12}))
    time, waves = dnl.read_waves(path)
    _, values = dnl.fine_dnl(*dnl.transitions(time, waves, 0.6), 20)
    assert values[5] == pytest.approx(-0.08, abs=1e-3)
    assert values[6] == pytest.approx(0.08, abs=1e-3)


def test_swapped_phases_fail():
    time, waves = ring()
    waves[[1, 2]] = waves[[2, 1]]
    with pytest.raises(ValueError):
        dnl.transitions(time, waves, 0.6)


def test_short_record_fails():
    moments, codes = dnl.transitions(*ring(periods=20), 0.6)
    with pytest.raises(ValueError):
        dnl.fine_dnl(moments, codes, 20)


def test_stuck_phase_fails():
    time, waves = ring()
    waves[3] = 0.0
    with pytest.raises(ValueError):
        dnl.transitions(time, waves, 0.6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        dnl.read_waves(tmp_path / "absent.txt")


def test_garbled_files_fail(tmp_path):
    time, waves = ring(periods=4)
    path = tmp_path / "dnl_q.txt"
    write(path, time, waves[:7])
    with pytest.raises(ValueError):
        dnl.read_waves(path)
    write(path, time, waves, names=[f"v(q{k})" for k in (0, 1, 2, 3, 5, 4, 6, 7)])
    with pytest.raises(ValueError):
        dnl.read_waves(path)
    path.write_text("time v(q0)\nnot numbers\n")
    with pytest.raises(ValueError):
        dnl.read_waves(path)
    waves[2, 100] = np.nan
    write(path, time, waves)
    with pytest.raises(ValueError):
        dnl.read_waves(path)


def test_empty_worst_fails():
    with pytest.raises(ValueError):
        dnl.worst([])


def test_ring_names_round_trip(tmp_path):
    names = [f"v(xcore.p{k})" for k in range(8)]
    path = tmp_path / "dnl_p.txt"
    write(path, *ring(late={2: 10e-12}), names=names)
    time, waves = dnl.read_waves(path, names)
    _, values = dnl.fine_dnl(*dnl.transitions(time, waves, 0.6), 20)
    assert values[1] == pytest.approx(0.08, abs=1e-3)
    assert values[2] == pytest.approx(-0.08, abs=1e-3)
    with pytest.raises(ValueError):
        dnl.read_waves(path)
    with pytest.raises(ValueError):
        dnl.read_waves(path, names[:7])
