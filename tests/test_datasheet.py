import pytest

from measure import datasheet

UPPER = {"name": "upper", "figure": "bench.x", "max": 2.0}
LOWER = {"name": "lower", "figure": "bench.x", "min": 1.0}
WINDOW = {"name": "window", "figure": "bench.x", "min": 121.25, "max": 128.75}


def test_worst_of_an_upper_bound_in_both_orders():
    entries = [("tt a", 0.5, ""), ("tt b", 1.5, "")]
    assert datasheet.worst(UPPER, entries)[1] == 1.5
    assert datasheet.worst(UPPER, entries[::-1])[1] == 1.5


def test_worst_of_a_lower_bound_in_both_orders():
    entries = [("tt a", 3.0, ""), ("tt b", 1.2, "")]
    assert datasheet.worst(LOWER, entries)[1] == 1.2
    assert datasheet.worst(LOWER, entries[::-1])[1] == 1.2


def test_worst_of_a_window_is_nearest_either_bound():
    entries = [("tt a", 122.0, ""), ("tt b", 126.0, "")]
    assert datasheet.worst(WINDOW, entries)[1] == 122.0
    assert datasheet.worst(WINDOW, entries[::-1])[1] == 122.0
    entries = [("tt a", 123.0, ""), ("tt b", 128.5, "")]
    assert datasheet.worst(WINDOW, entries[::-1])[1] == 128.5


def test_margin_sign():
    assert datasheet.margin(UPPER, 1.0) == pytest.approx(0.5)
    assert datasheet.margin(UPPER, 3.0) == pytest.approx(-0.5)
    assert datasheet.margin(LOWER, 1.3) == pytest.approx(0.3)
    assert datasheet.margin(LOWER, 0.5) == pytest.approx(-0.5)


def test_corner_table_takes_the_worst_at_each_corner():
    values = {"upper": [("tt", 0.4, ""), ("slow sample 1", 0.9, ""), ("slow sample 2", 1.1, ""), ("fast", 0.2, "")]}
    line = datasheet.corner_table({"upper": UPPER}, values)[0]
    assert line[2] == "0.4"
    assert line[3] == "1.1 (sample 2)"
    assert line[4] == "0.2"


def test_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlsb,tt vex=1.0,124.03,ps,schematic\n")
    assert datasheet.load_values(path) == {"lsb": [("tt vex=1.0", 124.03, "ps")]}


def test_garbled_or_missing_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlsb,tt vex=1.0,fast,ps,schematic\n")
    with pytest.raises(ValueError):
        datasheet.load_values(path)
    path.write_text("lsb,tt,124,ps,schematic\n")
    with pytest.raises(ValueError):
        datasheet.load_values(path)
    with pytest.raises(OSError):
        datasheet.load_values(tmp_path / "absent.csv")


def test_corner_of_needs_a_corner():
    assert datasheet.corner_of("slow temp=0 vdd=1.08") == "slow"
    with pytest.raises(ValueError):
        datasheet.corner_of("typical")


def test_channel_codes(tmp_path):
    (tmp_path / "post.log").write_text(
        "step dac_code 32  reading  742  dropped  period 0.86112 ns\n"
        "interval  240.0311 ns  code  1932\n"
        "interval    1.8436 ns  code     7\n"
        "lsb_ps = 124.031\n")
    assert datasheet.channel_codes(tmp_path) == [(1.8436, 7), (240.0311, 1932)]
    (tmp_path / "post.log").write_text("interval 1.8 ns code 7\n")
    with pytest.raises(ValueError):
        datasheet.channel_codes(tmp_path)


def test_uncalibrated_lsb_from_the_tuning_run(tmp_path):
    spec = tmp_path / "spec"
    for corner, folder, period in (("tt", "tt", 0.8), ("slow", "slow_temp_0_vdd_1.08", 1.6),
                                   ("fast", "fast_temp_85_vdd_1.32", 0.4)):
        (spec / "tuning" / folder).mkdir(parents=True)
        (spec / "tuning" / folder / "post.log").write_text(
            f"period_c0_ns = {2 * period}\nperiod_c32_ns = {period}\nperiod_c63_ns = {period / 2}\n")
    values = {"lsb": [("tt vex=1.0", 124.0, "ps"), ("slow vex=1.0", 125.0, "ps"), ("fast vex=1.0", 126.0, "ps")]}
    lines = datasheet.lsb_table(spec, values)
    assert lines[1] == ("slow", "200.0", "100.0 to 400.0", "125.0")
    del values["lsb"][2]
    with pytest.raises(ValueError):
        datasheet.lsb_table(spec, values)


def test_device_area():
    line = "xn out in vss vss sg13_lv_nmos w=2u l=0.5u ng=2 m=3 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ note"
    assert datasheet.device_area_um2(line) == pytest.approx(3 * (2 + 1.2) * (2 * 1.0 + 0.5))
    assert datasheet.device_area_um2("xc a b cap_cmim w=2u l=3u") == pytest.approx(12.0)
    assert datasheet.device_area_um2("xi a b cell") is None


def test_subcircuit_areas_follow_instances(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text(".subckt leaf a b\nxc a b cap_cmim w=1u l=1u\n.ends\n"
                    ".subckt top a b\nx1 a b leaf\nx2 a b leaf\nxw a b cparasitic c=2f\n.ends\n")
    areas = datasheet.subcircuit_areas([path])
    assert areas["top"] == pytest.approx(8.0)
    path.write_text(".subckt top a b\nx1 a b absent\n.ends\n")
    with pytest.raises(ValueError):
        datasheet.subcircuit_areas([path])


def test_model_periods(tmp_path):
    lines = ["# table"] + [f"period {code} {1.2 - code / 100}" for code in range(64)] + ["skew 0 0.01"]
    (tmp_path / "model.params").write_text("\n".join(lines) + "\n")
    periods = datasheet.model_periods(tmp_path)
    assert periods[0] == pytest.approx(1.2) and periods[63] == pytest.approx(0.57)
    (tmp_path / "model.params").write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(ValueError):
        datasheet.model_periods(tmp_path)


def test_model_hits(tmp_path):
    (tmp_path / "model_hits.txt").write_text("\n".join(["63"] * 2048) + "\n")
    assert datasheet.model_hits(tmp_path).sum() == 63 * 2048
    (tmp_path / "model_hits.txt").write_text("\n".join(["63"] * 2047) + "\n")
    with pytest.raises(ValueError):
        datasheet.model_hits(tmp_path)
