import numpy as np
import pytest

from measure.waves import crossings, load_wrdata


def test_crossing_of_a_ramp_known_time():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.2, 1.2])
    assert crossings(time, value, 0.6, "rise") == pytest.approx([1.5])
    assert crossings(time, value, 0.3, "rise") == pytest.approx([1.25])
    assert len(crossings(time, value, 0.6, "fall")) == 0


def test_rise_and_fall_are_told_apart():
    time = np.arange(6.0)
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0, 1.0])
    assert crossings(time, value, 0.5, "rise") == pytest.approx([0.5, 4.5])
    assert crossings(time, value, 0.5, "fall") == pytest.approx([2.5])


def test_bad_edge_or_shape_fails():
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(ValueError):
        crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5, "rise")


def test_wrdata_columns(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.3 1e-9 0.4\n")
    waves = load_wrdata(path, ["a", "b"])
    assert waves["time"] == pytest.approx([0.0, 1e-9])
    assert waves["b"] == pytest.approx([0.2, 0.4])


def test_wrdata_wrong_or_missing_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0.1 0 0.2\n1e-9 0.3 1e-9 0.4\n")
    with pytest.raises(ValueError):
        load_wrdata(path, ["a"])
    path.write_text("0 0.1\nnot a number\n")
    with pytest.raises(ValueError):
        load_wrdata(path, ["a"])
    with pytest.raises(OSError):
        load_wrdata(tmp_path / "missing.txt", ["a"])
