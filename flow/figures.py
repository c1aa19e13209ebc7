import json
import math
import sys
from pathlib import Path

STAGE_DIR = Path("logs/sky130hd/papwake_cal/base")

# Violation counts and the stage files that hold them
VIOLATION_KEYS = [
    ("5_2_route.json", "detailedroute__route__drc_errors"),
    ("5_2_route.json", "detailedroute__antenna__violating__nets"),
    ("6_report.json", "finish__timing__drv__max_slew"),
    ("6_report.json", "finish__timing__drv__max_cap"),
    ("6_report.json", "finish__timing__drv__max_fanout"),
]


class FigureError(Exception):
    pass


def read_metrics(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error}") from error
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"{path} is not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FigureError(f"{path} holds no metrics")
    return metrics


def number(metrics, key, source):
    if key not in metrics:
        raise FigureError(f"{source} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FigureError(f"{source}: {key} is {value!r}, not a number")
    return value


def figures(work):
    stage_dir = Path(work) / STAGE_DIR
    cache = {}

    def metrics(name):
        if name not in cache:
            cache[name] = read_metrics(stage_dir / name)
        return cache[name]

    units = metrics("2_1_floorplan.json").get("run__flow__platform__time_units")
    if units != "1ns":
        raise FigureError(f"time unit is {units!r}, expected '1ns'")

    violations = 0
    for name, key in VIOLATION_KEYS:
        count = number(metrics(name), key, name)
        if count < 0 or count != int(count):
            raise FigureError(f"{name}: {key} is {count}, not a count")
        violations += int(count)

    # With CORNERS set, OpenSTA's worst slack is the worst over every corner.
    report = metrics("6_report.json")
    return {
        "violations": violations,
        "setup_slack_ns": number(report, "finish__timing__setup__ws", "6_report.json"),
        "hold_slack_ns": number(report, "finish__timing__hold__ws", "6_report.json"),
    }


def main(arguments):
    if len(arguments) != 1:
        print("usage: figures.py FLOW_WORK_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(arguments[0])
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
