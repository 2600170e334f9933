import json
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(\w+) = (.+)$")
CORNERS = ("slow", "fast")
POWER_NAMES = ("typ_power", "typ_power_vcd")
REPORT_NAMES = {
    "constraint_warnings", "antenna_violations", "unrouted_nets", "cells", "cell_area_um2", "die_area_um2",
    "vcd_unannotated_pins", *POWER_NAMES,
} | {f"{corner}_{name}" for corner in CORNERS for name in ("setup_slack_ns", "hold_slack_ns", "limit_violations")}
ACTIVITY_NAMES = ("frames", "results", "empty_frames")
ACTIVITY_LINE = re.compile(r"^activity (\w+) = (\d+)$")


def parse_report(text):
    """Figures of flow/report.tcl; every name once, every value a finite number."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match or match.group(1) not in REPORT_NAMES:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} reported twice")
        values = value.split()
        if name in POWER_NAMES:
            # internal, switching, leakage and total of the design, then of the
            # sequential, combinational, clock, macro and pad groups
            power = [float(item) for item in values]
            if len(power) != 24 or not all(math.isfinite(item) for item in power):
                raise ValueError(f"garbled power line: {line!r}")
            for first in range(0, 24, 4):
                if not math.isclose(sum(power[first:first + 3]), power[first + 3], rel_tol=1e-3, abs_tol=1e-12):
                    raise ValueError(f"garbled power line: {line!r}")
            found[f"{name}_sequential"] = power[7]
            found[f"{name}_clock"] = power[15]
            values = values[3:4]
        if len(values) != 1:
            raise ValueError(f"garbled line: {line!r}")
        number = float(values[0])
        if not math.isfinite(number):
            raise ValueError(f"{name} is not a number: {value}")
        found[name] = number
    missing = REPORT_NAMES - set(found)
    if missing:
        raise ValueError(f"report lacks {', '.join(sorted(missing))}")
    return found


def parse_activity(text):
    """Frame and result counts of benches/rtl_activity.sv, which must account for every frame."""
    found = {}
    for line in text.splitlines():
        match = ACTIVITY_LINE.match(line.strip())
        if not match or match.group(1) not in ACTIVITY_NAMES:
            continue
        if match.group(1) in found:
            raise ValueError(f"activity {match.group(1)} reported twice")
        found[match.group(1)] = int(match.group(2))
    missing = set(ACTIVITY_NAMES) - set(found)
    if missing:
        raise ValueError(f"activity run lacks {', '.join(sorted(missing))}")
    if found["frames"] == 0 or found["results"] + found["empty_frames"] != found["frames"]:
        raise ValueError(f"activity run gave {found['results']} results and {found['empty_frames']} empty frames "
                         f"for {found['frames']} frames")
    return found


def routing_drc(metrics_text, drc_text):
    """Detailed-route DRC count, which the router's metric and its report must agree on."""
    metrics = json.loads(metrics_text)
    if "detailedroute__route__drc_errors" not in metrics:
        raise ValueError("route metrics lack detailedroute__route__drc_errors")
    counted = int(metrics["detailedroute__route__drc_errors"])
    listed = sum(1 for line in drc_text.splitlines() if line.lstrip().startswith("violation type"))
    if counted != listed:
        raise ValueError(f"router counts {counted} DRC errors and its report lists {listed}")
    return counted


def figures(report, drc, activity):
    if report["constraint_warnings"] != 0:
        raise ValueError(f"check_setup reports {report['constraint_warnings']:.0f} lines, see kengro_check_setup.rpt")
    if report["vcd_unannotated_pins"] != 0:
        raise ValueError(f"{report['vcd_unannotated_pins']:.0f} pins without activity, see kengro_activity.rpt")
    limits = sum(report[f"{corner}_limit_violations"] for corner in CORNERS)
    result = {
        "drc_violations": drc,
        "antenna_violations": report["antenna_violations"],
        "unrouted_nets": report["unrouted_nets"],
        "limit_violations": limits,
    }
    result["violations"] = sum(result.values())
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            result[f"{kind}_slack_{corner}_ns"] = report[f"{corner}_{kind}_slack_ns"]
        result[f"{kind}_slack_ns"] = min(report[f"{corner}_{kind}_slack_ns"] for corner in CORNERS)
    result["cells"] = report["cells"]
    result["area_um2"] = report["cell_area_um2"]
    result["die_area_um2"] = report["die_area_um2"]
    result["power_uw"] = report["typ_power_vcd"] * 1e6
    result["power_sequential_uw"] = report["typ_power_vcd_sequential"] * 1e6
    result["power_clock_uw"] = report["typ_power_vcd_clock"] * 1e6
    result["power_default_uw"] = report["typ_power"] * 1e6
    result["activity_frames"] = activity["frames"]
    return result


def main(work):
    report = parse_report((work / "report.log").read_text())
    drc = routing_drc((work / "logs" / "5_2_route.json").read_text(), (work / "reports" / "5_route_drc.rpt").read_text())
    activity = parse_activity((work / "activity.log").read_text())
    for name, value in figures(report, drc, activity).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]))
    except (IndexError, OSError, ValueError, KeyError) as error:
        sys.exit(f"flow report: {error}")
