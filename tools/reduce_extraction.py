"""Reduced extraction"""

import argparse
import re
import sys
from pathlib import Path

PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
JUNCTION_PAIRS = (("ad", "as"), ("pd", "ps"))


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def parse_transistor(line):
    """Name, nodes, model and parameters of a four-terminal FET subcircuit call, or None."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx":
        return None
    words = [field for field in fields[1:] if "=" not in field]
    pairs = [PARAMETER.match(field) for field in fields[1:] if "=" in field]
    if len(words) != 5 or not re.search(r"[np]fet", words[-1]) or None in pairs:
        return None
    parameters = {match.group(1).lower(): match.group(2) for match in pairs}
    if set(parameters) - {"w", "l", "ad", "as", "pd", "ps"} or "w" not in parameters or "l" not in parameters:
        return None
    return fields[0], words[:4], words[4], {name: float(value) for name, value in parameters.items()}


def oriented(nodes, parameters):
    """Drain and source in name order, with their junction sizes swapped to follow."""
    drain, gate, source, bulk = nodes
    if drain <= source:
        return nodes, parameters
    swapped = dict(parameters)
    for drain_key, source_key in JUNCTION_PAIRS:
        if drain_key in parameters or source_key in parameters:
            swapped[drain_key] = parameters.get(source_key, 0.0)
            swapped[source_key] = parameters.get(drain_key, 0.0)
    return [source, gate, drain, bulk], swapped


def number(value):
    return f"{value:.6g}"


def reduce(text):
    """Merge parallel fingers into one call with m and mult, and keep every other line as it is."""
    lines = logical_lines(text)
    groups = {}
    order = []
    for index, line in enumerate(lines):
        transistor = parse_transistor(line)
        if transistor is None:
            order.append(line)
            continue
        name, nodes, model, parameters = transistor
        nodes, parameters = oriented(nodes, parameters)
        key = (model.lower(), tuple(nodes), parameters["w"], parameters["l"])
        if key not in groups:
            groups[key] = {"name": name, "nodes": nodes, "model": model, "fingers": []}
            order.append(key)
        groups[key]["fingers"].append(parameters)

    output = []
    for item in order:
        if isinstance(item, str):
            output.append(item)
            continue
        group = groups[item]
        fingers = group["fingers"]
        count = len(fingers)
        fields = [group["name"], *group["nodes"], group["model"]]
        fields.append(f"w={number(fingers[0]['w'])}")
        fields.append(f"l={number(fingers[0]['l'])}")
        for key in ("ad", "as", "pd", "ps"):
            if any(key in finger for finger in fingers):
                fields.append(f"{key}={number(sum(finger.get(key, 0.0) for finger in fingers) / count)}")
        if count > 1:
            fields.append(f"m={count} mult={count}")
        output.append(" ".join(fields))
    devices = sum(len(group["fingers"]) for group in groups.values())
    return "\n".join(output) + "\n", devices, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extraction", type=Path, help="Magic's flat extraction of one cell")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)

    text = arguments.extraction.read_text()
    reduced, devices, merged = reduce(text)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(reduced)
    print(f"{arguments.extraction}: {devices} transistors merged into {merged}, written to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
