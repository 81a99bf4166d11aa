"""Flow figures of the calibration engine"""

import argparse
import json
import math
import pathlib
import re
import sys

RUN = pathlib.Path("logs/ihp-sg13g2/lecsam_cal/base")
REPORTS = pathlib.Path("reports/ihp-sg13g2/lecsam_cal/base")
RESULTS = pathlib.Path("results/ihp-sg13g2/lecsam_cal/base")
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def metric(path, key):
    try:
        metrics = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}") from error
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{key} in {path} is not a number: {value!r}")
    return float(value)


def route_violations(work):
    count = metric(work / RUN / "5_2_route.json", "detailedroute__route__drc_errors")
    report = work / REPORTS / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"no route check report {report}")

    # The router's report lists each violation left, so it must agree with its metric
    listed = len(re.findall(r"^violation type:", report.read_text(), re.MULTILINE))
    if listed != count:
        raise FlowError(f"{report} lists {listed} violations against {count:g} in the metrics")
    return int(count)


def timed_corners(work):
    report = work / REPORTS / "6_finish.rpt"
    if not report.is_file():
        raise FlowError(f"no final timing report {report}")
    return set(re.findall(r"^Corner: (\w+)", report.read_text(), re.MULTILINE))


def figures(work):
    work = pathlib.Path(work)
    gds = work / RESULTS / "6_final.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        raise FlowError(f"no routed layout {gds}")

    # Slack metrics are the worst over every corner the flow loaded, so both must be there
    missing = set(CORNERS) - timed_corners(work)
    if missing:
        raise FlowError(f"the final report times no {' or '.join(sorted(missing))} corner")
    final = work / RUN / "6_report.json"
    return {
        "route_violations": route_violations(work),
        "setup_slack_ns": metric(final, "finish__timing__setup__ws"),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws"),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="WORK_HOME of the flow run")
    arguments = parser.parse_args()
    try:
        values = figures(arguments.work)
    except FlowError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
