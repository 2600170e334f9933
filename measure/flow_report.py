import json
import math
import re
import sys
from pathlib import Path

LINE = re.compile(r"^(\w+) = (.+)$")
CORNERS = ("slow", "fast")
REPORT_NAMES = {
    "constraint_warnings", "antenna_violations", "unrouted_nets", "cells", "cell_area_um2", "die_area_um2", "typ_power",
} | {f"{corner}_{name}" for corner in CORNERS for name in ("setup_slack_ns", "hold_slack_ns", "limit_violations")}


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
        if name == "typ_power":
            # internal, switching, leakage and total of the design, then of each group
            power = [float(item) for item in values]
            if len(power) < 4 or len(power) % 4 or not math.isclose(sum(power[:3]), power[3], rel_tol=1e-3):
                raise ValueError(f"garbled power line: {line!r}")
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


def figures(report, drc):
    if report["constraint_warnings"] != 0:
        raise ValueError(f"check_setup reports {report['constraint_warnings']:.0f} lines, see kengro_check_setup.rpt")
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
    result["power_uw"] = report["typ_power"] * 1e6
    return result


def main(work):
    report = parse_report((work / "report.log").read_text())
    drc = routing_drc((work / "logs" / "5_2_route.json").read_text(), (work / "reports" / "5_route_drc.rpt").read_text())
    for name, value in figures(report, drc).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(Path(sys.argv[1]))
    except (IndexError, OSError, ValueError, KeyError) as error:
        sys.exit(f"flow report: {error}")
