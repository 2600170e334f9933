import subprocess

import numpy as np
import pytest

from measure import agreement
from measure.channel import parse_log

VDD = 1.2
STEP_NS = 0.005

LOG = """\
kengro step time_ns=185.000 dac_code=32 reading=630 strobed=1 kept=1
kengro step time_ns=305.000 dac_code=48 reading=668 strobed=1 kept=0
kengro step time_ns=425.000 dac_code=40 reading=649 strobed=1 kept=0
kengro step time_ns=545.000 dac_code=36 reading=640 strobed=1 kept=1
kengro step time_ns=665.000 dac_code=38 reading=645 strobed=1 kept=1
kengro step time_ns=785.000 dac_code=39 reading=647 strobed=1 kept=0
kengro calibrated time_ns=805.000 dac_code=38 cal_code=647 timeout=0
"""


def conversion(period_ns, first_period_ns=None, photon_ns=20.0, interval_ns=240.0):
    """tap0, photon and stop of one conversion; the ring's first rise comes 0.7 ns after the photon."""
    time = np.arange(0.0, photon_ns + interval_ns + 20.0, STEP_NS)
    trig = np.where((time > photon_ns) & (time < photon_ns + 1.0), 1.0, 0.0)
    stop = np.where(time > photon_ns + interval_ns, VDD, 0.0)
    rises = [photon_ns + 0.7]
    if first_period_ns:
        rises += [rises[-1] + first_period_ns for _ in range(3)]
    while rises[-1] + period_ns < photon_ns + interval_ns:
        rises.append(rises[-1] + period_ns)
    tap0 = np.zeros_like(time)
    for rise in rises:
        tap0[(time >= rise) & (time < rise + 0.3 * period_ns)] = VDD
    return time * 1e-9, trig, stop, tap0


def test_conversion_period_known_answer():
    photon, stop, period, periods = agreement.conversion_period(*conversion(1.0), VDD)
    assert period == pytest.approx(1.0, abs=1e-4)
    assert stop - photon == pytest.approx(240.0, abs=0.01)
    assert periods > 200
    assert agreement.conversion_period(*conversion(1.07), VDD)[2] == pytest.approx(1.07, abs=1e-4)


def test_conversion_period_skips_the_start_bend():
    period = agreement.conversion_period(*conversion(1.0, first_period_ns=1.2), VDD)[2]
    assert period == pytest.approx(1.0, abs=5e-4)


def test_conversion_of_wrong_length_fails():
    with pytest.raises(ValueError, match="not 240"):
        agreement.conversion_period(*conversion(1.0, interval_ns=120.0), VDD)


def test_conversion_without_photon_or_edges_fails():
    time, trig, stop, tap0 = conversion(1.0)
    with pytest.raises(ValueError, match="photon"):
        agreement.conversion_period(time, 0 * trig, stop, tap0, VDD)
    with pytest.raises(ValueError, match="no stop"):
        agreement.conversion_period(time, trig, 0 * stop, tap0, VDD)
    with pytest.raises(ValueError, match="tap0"):
        agreement.conversion_period(time, trig, stop, 0 * tap0, VDD)


def test_steps_and_final_code_known_answer():
    steps, final = agreement.transistor_steps(parse_log(LOG))
    assert [step["dac_code"] for step in steps] == [32, 48, 40, 36, 38, 39]
    assert [step["reading"] for step in steps] == [630, 668, 649, 640, 645, 647]
    assert [step["kept"] for step in steps] == [True, False, False, True, True, False]
    assert final == 38


def test_missing_step_fails():
    text = "\n".join(line for line in LOG.splitlines() if "dac_code=40" not in line)
    with pytest.raises(ValueError, match="6 search steps"):
        agreement.transistor_steps(parse_log(text))


def test_step_without_strobe_fails():
    with pytest.raises(ValueError, match="no strobe"):
        agreement.transistor_steps(parse_log(LOG.replace("reading=640 strobed=1", "reading=640 strobed=0")))


def test_missing_calibration_line_fails():
    text = "\n".join(line for line in LOG.splitlines() if "calibrated" not in line)
    with pytest.raises(ValueError):
        agreement.transistor_steps(parse_log(text))


def test_garbled_step_fails():
    with pytest.raises(ValueError):
        parse_log(LOG.replace("reading=649 ", "reading= "))


def test_reading_difference_worst_in_either_order():
    steps, _ = agreement.transistor_steps(parse_log(LOG))
    model = {32: 630, 48: 668, 40: 649, 36: 640, 38: 645, 39: 647}
    assert agreement.reading_difference(steps, model) == 0
    assert agreement.reading_difference(steps, {**model, 48: 671, 36: 639}) == 3
    assert agreement.reading_difference(steps, {**model, 48: 669, 36: 643}) == 3
    assert agreement.reading_difference(steps, {**model, 32: 628}) == 2


def test_reading_difference_without_model_code_fails():
    steps, _ = agreement.transistor_steps(parse_log(LOG))
    with pytest.raises(ValueError, match="code 39"):
        agreement.reading_difference(steps, {32: 630, 48: 668, 40: 649, 36: 640, 38: 645})


def test_lsb_error_known_answer_and_sign():
    assert agreement.lsb_error_pct(127.5, 125.0) == pytest.approx(2.0)
    assert agreement.lsb_error_pct(122.5, 125.0) == pytest.approx(2.0)
    assert agreement.lsb_error_pct(125.0, 250.0) == pytest.approx(50.0)
    with pytest.raises(ValueError):
        agreement.lsb_error_pct(125.0, 0.0)


def test_deck_fills_every_key():
    text = agreement.deck(".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n.include $ROOT/a.sp\n$ROOT/b",
                          "/h.spice", "/n.spice", "/root")
    assert text == ".include /h.spice\n.include /n.spice\n.include /root/a.sp\n/root/b"
    with pytest.raises(ValueError):
        agreement.deck(".include $SIGNOFF_HEADER\n", "/h", "/n", "/r")


def test_simulation_without_the_compiled_logic_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/agreement.sp").write_text("title\n.include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n$ROOT\n")
    with pytest.raises(ValueError, match="make rtl"):
        agreement.start(tmp_path, tmp_path, tmp_path / "h.spice", tmp_path / "n.spice")


def test_lsb_known_answer():
    assert agreement.lsb_ps(1.0) == pytest.approx(125.0)
    assert agreement.lsb_ps(0.98959) == pytest.approx(123.69875)
    with pytest.raises(ValueError):
        agreement.lsb_ps(0.0)


def fake_model(monkeypatch, final_code):
    from measure import model_char, model_run

    periods = {code: 1.2 - 0.005 * code for code in range(64)}
    monkeypatch.setattr(model_char, "characterise", lambda folder, *args, **kwargs: ("table", 14, {}))
    monkeypatch.setattr(model_char, "read_table",
                        lambda path: {**{("period", c): p for c, p in periods.items()}, ("skew", 0): 0.0})
    monkeypatch.setattr(model_run, "search", lambda params, folder: {
        "codes": [32, 16, 24, 28, 30, 31], "readings": [700, 610, 650, 660, 670, 680],
        "kept": [False, True, True, True, True, False], "final_code": final_code, "timeout": False})
    monkeypatch.setattr(model_run, "reading", lambda params, code, folder: 500 + code)
    return periods


def test_model_lsb_from_the_model_final_code(monkeypatch, tmp_path):
    periods = fake_model(monkeypatch, 30)
    found = agreement.characterised(tmp_path / "model", "h", "n", 1.2, "tt")
    final, lsb, readings = agreement.read_model(tmp_path / "model", *found, [32, 16, 40])
    assert final == 30
    assert lsb == pytest.approx(1000 * periods[30] / 8)
    assert readings == {16: 516, 32: 532, 40: 540}


def test_model_final_code_outside_the_table_fails(monkeypatch, tmp_path):
    fake_model(monkeypatch, 64)
    found = agreement.characterised(tmp_path / "model", "h", "n", 1.2, "tt")
    with pytest.raises(ValueError, match="code 64"):
        agreement.read_model(tmp_path / "model", *found, [32])


def shell(tmp_path, line):
    """A stand-in for the transistor deck: a shell line writing to agreement.log."""
    log = open(tmp_path / "agreement.log", "w")
    return subprocess.Popen(["sh", "-c", line], stdout=log, stderr=subprocess.STDOUT), log


def test_finished_deck_returns_its_log(tmp_path):
    text = agreement.finish(tmp_path, *shell(tmp_path, f"echo '{agreement.DONE}'"))
    assert agreement.DONE in text


def test_failed_or_unfinished_deck_fails(tmp_path):
    with pytest.raises(ValueError, match="exited with 3"):
        agreement.finish(tmp_path, *shell(tmp_path, f"echo '{agreement.DONE}'; exit 3"))
    with pytest.raises(ValueError, match="did not finish"):
        agreement.finish(tmp_path, *shell(tmp_path, "echo partial"))
    with pytest.raises(ValueError, match="ngspice: Error"):
        agreement.finish(tmp_path, *shell(tmp_path, f"echo 'Error: no such vector'; echo '{agreement.DONE}'"))


def test_abandoned_deck_is_stopped(tmp_path):
    process, log = shell(tmp_path, "sleep 60")
    agreement.abandon(process, log)
    assert process.returncode is not None
    assert log.closed
