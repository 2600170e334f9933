import shutil

import numpy as np
import pytest

from measure import model_run

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                reason="Icarus Verilog is not installed")

THRESHOLD = 646
SKEW = [0.0, 0.0, 0.0, 0.0, 0.0, 0.3, 0.0, 0.0]
BEND = [0.4, 0.2]
SCALARS = {"start_latency_hit": 0.45, "start_latency_cal": 0.5, "stop_latency_stop": 0.49,
           "stop_latency_cal": 0.62, "freeze_to_sample": 2.3, "freeze_to_strobe": 3.2,
           "freeze_to_reset": 4.7, "freeze_to_ready": 5.1}


def period_ns(code):
    return 1.2 - 0.007 * code


def write_params(path, skew=SKEW, bend=BEND, drop=None):
    lines = [f"period {code} {period_ns(code):.6f}" for code in range(64)]
    lines += [f"skew {phase} {value}" for phase, value in enumerate(skew)]
    lines += [f"bend_count 0 {len(bend)}"] + [f"bend {k} {value}" for k, value in enumerate(bend, start=1)]
    lines += [f"{name} 0 {value}" for name, value in SCALARS.items()]
    path.write_text("\n".join(line for line in lines if not line.startswith(f"{drop} ")) + "\n")
    return path


def expected_reading(code):
    """Transitions before the freeze over an 80 ns window, from the model's equations."""
    lsb = period_ns(code) / 8
    window = 80.0 - SCALARS["start_latency_cal"] + SCALARS["stop_latency_cal"]
    numbers = np.arange(1, 1000)
    bend = np.array([BEND[min(k, len(BEND)) - 1] for k in numbers])
    moments = (numbers + np.array(SKEW)[numbers % 8] + bend) * lsb
    return int(np.sum(moments <= window))


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    place = tmp_path_factory.mktemp("model")
    model_run.compile_model(place)
    return place


@pytest.mark.parametrize("code", [0, 15, 37, 63])
def test_reading_follows_the_equations(folder, code):
    params = write_params(folder / "known.params")
    assert model_run.reading(params, code, folder) == expected_reading(code)


def test_skew_moves_the_reading_across_its_boundary(folder):
    # code 37 reads 700 transitions, whose last is code 4 of a period; a skew
    # that delays transition 700 past the freeze takes it away
    base = expected_reading(37)
    skew = list(SKEW)
    skew[base % 8] = 0.95
    params = write_params(folder / "late.params", skew=skew)
    assert model_run.reading(params, 37, folder) == base - 1


def test_search_keeps_bits_up_to_the_threshold(folder):
    params = write_params(folder / "known.params")
    result = model_run.search(params, folder)
    code, trials = 0, []
    for bit in range(5, -1, -1):
        trial = code | 1 << bit
        trials.append(trial)
        if expected_reading(trial) <= THRESHOLD:
            code = trial
    assert result["codes"] == trials
    assert result["readings"] == [expected_reading(trial) for trial in trials]
    assert result["final_code"] == code
    assert result["kept"] == [expected_reading(trial) <= THRESHOLD for trial in trials]


@pytest.mark.parametrize("drop", ["period 17", "skew 3", "freeze_to_ready", "bend 2"])
def test_a_missing_entry_stops_the_model(folder, drop):
    params = write_params(folder / "missing.params", drop=drop)
    with pytest.raises(ValueError):
        model_run.reading(params, 20, folder)


def test_an_unreadable_entry_stops_the_model(folder):
    params = write_params(folder / "garbled.params")
    params.write_text(params.read_text().replace("period 5 ", "period 5 x"))
    with pytest.raises(ValueError):
        model_run.reading(params, 20, folder)


def test_code_density_shows_a_late_phase(folder):
    skew = [0.0] * 8
    skew[5] = 0.3
    params = write_params(folder / "density.params", skew=skew, bend=[])
    result = model_run.density(params, folder, dead_ns=5.6, hits_per_code=12)
    inl = result["inl"]
    # inl[i] belongs to transition i + 1, so transitions 5, 13, ... sit 0.3 LSB late
    late = inl[4::8]
    others = np.delete(inl, np.arange(4, len(inl), 8))
    assert np.median(late) == pytest.approx(0.3, abs=0.06)
    assert np.max(np.abs(others)) < 0.15
    assert result["counts"]["bubbles"] == 0
