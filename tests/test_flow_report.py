import json
import subprocess
import sys

import pytest

from measure.flow_report import figures, parse_activity, parse_report, routing_drc

REPORT = """\
constraint_warnings = 0
slow_setup_slack_ns = 0.4348
slow_hold_slack_ns = 0.3617
slow_limit_violations = 1
fast_setup_slack_ns = 1.2500
fast_hold_slack_ns = 0.1159
fast_limit_violations = 2
[INFO ANT-0002] Found 3 net violations.
antenna_violations = 3
unrouted_nets = 4
cells = 374
cell_area_um2 = 6401.2
die_area_um2 = 25805.2
typ_power = 2.0e-4 4.0e-5 7.5e-6 2.475e-4 1.7e-4 3.5e-6 5.0e-8 1.7355e-4 6.0e-6 7.0e-6 7.45e-6 2.045e-5 2.4e-5 2.94e-5 0.0 5.34e-5 0 0 0 0 0 0 0 0
vcd_unannotated_pins = 0
typ_power_vcd = 4.0e-5 1.5e-5 1.0e-7 5.51e-5 1.0e-5 1.0e-6 5.0e-8 1.105e-5 2.0e-6 2.0e-6 0.0 4.0e-6 2.8e-5 1.2e-5 5.0e-8 4.005e-5 0 0 0 0 0 0 0 0
"""

ACTIVITY = """\
activity dac_code = 14
activity frames = 40
activity results = 39
activity empty_frames = 1
activity window_ns = 10240.0
"""

DRC = """\
violation type: Short
    srcs: net12 net40
violation type: Metal2.MinStep
    srcs: net7
"""


def test_figures_of_a_known_report():
    result = figures(parse_report(REPORT), 5, parse_activity(ACTIVITY))
    assert result["violations"] == 5 + 3 + 4 + 3
    assert result["limit_violations"] == 3
    assert result["setup_slack_ns"] == pytest.approx(0.4348)
    assert result["hold_slack_ns"] == pytest.approx(0.1159)
    assert result["power_uw"] == pytest.approx(55.1)
    assert result["power_sequential_uw"] == pytest.approx(11.05)
    assert result["power_clock_uw"] == pytest.approx(40.05)
    assert result["power_default_uw"] == pytest.approx(247.5)
    assert result["activity_frames"] == 40
    assert result["area_um2"] == pytest.approx(6401.2)
    assert result["cells"] == 374


@pytest.mark.parametrize("slow, fast", [(-0.2, 0.3), (0.3, -0.2)])
def test_worst_slack_in_both_orders(slow, fast):
    text = REPORT
    for kind in ("setup", "hold"):
        text = text.replace(f"slow_{kind}_slack_ns = ", f"slow_{kind}_slack_ns = {slow} #")
        text = text.replace(f"fast_{kind}_slack_ns = ", f"fast_{kind}_slack_ns = {fast} #")
    text = "\n".join(line.split(" #")[0] for line in text.splitlines())
    result = figures(parse_report(text), 0, parse_activity(ACTIVITY))
    assert result["setup_slack_ns"] == pytest.approx(-0.2)
    assert result["hold_slack_ns"] == pytest.approx(-0.2)


def test_routing_drc_counts_the_listed_violations():
    assert routing_drc(json.dumps({"detailedroute__route__drc_errors": 2}), DRC) == 2
    assert routing_drc(json.dumps({"detailedroute__route__drc_errors": 0}), "") == 0


@pytest.mark.parametrize("metrics, listing", [
    (json.dumps({"detailedroute__route__drc_errors": 0}), DRC),
    (json.dumps({"detailedroute__route__wirelength": 900}), ""),
    ("{ truncated", ""),
])
def test_routing_drc_disagreement_or_garble_fails(metrics, listing):
    with pytest.raises(ValueError):
        routing_drc(metrics, listing)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("unrouted_nets = 4\n", ""),
    lambda text: text + "cells = 12\n",
    lambda text: text.replace("fast_hold_slack_ns = 0.1159", "fast_hold_slack_ns = nan"),
    lambda text: text.replace("fast_hold_slack_ns = 0.1159", "fast_hold_slack_ns = INF"),
    lambda text: text.replace("cells = 374", "cells = 374 cells"),
    lambda text: text.replace("typ_power = 2.0e-4 4.0e-5 7.5e-6 2.475e-4", "typ_power = 2.0e-4"),
    lambda text: text.replace("typ_power_vcd = 4.0e-5 1.5e-5 1.0e-7 5.51e-5", "typ_power_vcd = 4.0e-5 1.5e-5 1.0e-7 9.51e-5"),
    lambda text: text.replace(" 0 0 0 0 0 0 0 0\nvcd_unannotated", " 0 0 0 0\nvcd_unannotated"),
    lambda text: text.replace("vcd_unannotated_pins = 0", "vcd_unannotated_pins = unknown"),
    lambda text: text.replace("typ_power_vcd", "typ_power_saif"),
    lambda text: "",
])
def test_missing_or_garbled_report_fails(change):
    with pytest.raises(ValueError):
        parse_report(change(REPORT))


def test_unconstrained_design_fails():
    with pytest.raises(ValueError):
        figures(parse_report(REPORT.replace("constraint_warnings = 0", "constraint_warnings = 2")), 0,
                parse_activity(ACTIVITY))


def test_pins_without_activity_fail():
    with pytest.raises(ValueError):
        figures(parse_report(REPORT.replace("vcd_unannotated_pins = 0", "vcd_unannotated_pins = 3")), 0,
                parse_activity(ACTIVITY))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("activity results = 39", "activity results = 38"),
    lambda text: text.replace("activity empty_frames = 1\n", ""),
    lambda text: text.replace("activity frames = 40", "activity frames = forty"),
    lambda text: text + "activity results = 39\n",
    lambda text: text.replace("40", "0").replace("39", "0").replace("empty_frames = 1", "empty_frames = 0"),
    lambda text: "",
])
def test_missing_or_garbled_activity_fails(change):
    with pytest.raises(ValueError):
        parse_activity(change(ACTIVITY))


def test_missing_work_folder_exits_non_zero(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.flow_report", str(tmp_path / "absent")], capture_output=True)
    assert done.returncode != 0
    done = subprocess.run([sys.executable, "-m", "measure.flow_report"], capture_output=True)
    assert done.returncode != 0
