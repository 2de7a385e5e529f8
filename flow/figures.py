"""Sinpa logic flow figures from the flow's own reports."""

import json
import re
import sys
from pathlib import Path

PLACE = Path("sky130hd") / "sinpa_logic" / "base"
HEADINGS = ("setup slack, slow corner", "hold slack, fast corner")
GROUP = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)$")

# metrics that count violations, by the step's metrics file
VIOLATIONS = {
    "5_2_route.json": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                       "detailedroute__antenna__violating__pins"],
    "6_report.json": ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                      "finish__timing__drv__max_fanout", "finish__timing__drv__setup_violation_count",
                      "finish__timing__drv__hold_violation_count"],
}


class ReportError(Exception):
    pass


def group_slacks(lines, heading):
    """Slack of each path group in the table under heading."""
    if heading not in lines:
        raise ReportError(f"no table '{heading}'")
    start = lines.index(heading) + 1
    if not lines[start].startswith("Group") or not lines[start + 1].startswith("---"):
        raise ReportError(f"table '{heading}' has no header")
    slacks = {}
    for line in lines[start + 2:]:
        if not line.strip():
            break
        match = GROUP.match(line.strip())
        if not match:
            raise ReportError(f"unparsed line under '{heading}': {line}")
        slacks[match.group(1)] = float(match.group(2))
    if not slacks:
        raise ReportError(f"table '{heading}' is empty")
    return slacks


def worst_slacks(text):
    """Worst setup slack at the slow corner and worst hold slack at the fast corner."""
    lines = text.splitlines()
    worst = []
    for heading in HEADINGS:
        slacks = group_slacks(lines, heading)
        for group, slack in slacks.items():
            print(f"  {heading}, {group}: {slack:.4f} ns")
        worst.append(min(slacks.values()))
    return tuple(worst)


def violations(metrics):
    """Sum of every counted violation; each file and metric must be there."""
    total = 0
    for name, keys in VIOLATIONS.items():
        if name not in metrics:
            raise ReportError(f"no metrics file {name}")
        for key in keys:
            value = metrics[name].get(key)
            if not isinstance(value, (int, float)) or value < 0:
                raise ReportError(f"{name} has no count {key}")
            print(f"  {key}: {value}")
            total += int(value)
    return total


def main(work):
    reports = Path(work) / "reports" / PLACE
    logs = Path(work) / "logs" / PLACE
    try:
        setup, hold = worst_slacks((reports / "6_corner_slack.rpt").read_text())
        metrics = {name: json.loads((logs / name).read_text()) for name in VIOLATIONS}
        count = violations(metrics)
    except (OSError, ValueError, ReportError) as error:
        print(f"flow reports unreadable: {error}")
        return 1
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: figures.py WORK")
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
