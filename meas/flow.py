"""Figures of the nco's OpenROAD flow, read from its reports and logs."""

import math
import re

from .ngspice_io import number

CODE_BITS = 8

# Rows of report_cell_usage that hold no logic
PHYSICAL_ROWS = ("Fill cell", "Tap cell", "Endcap cell")


def worst_slack(text, side):
    """The slack that report_worst_slack -max or -min printed, in ns."""
    if side not in ("max", "min"):
        raise ValueError(f"side is {side!r}, not 'max' or 'min'")
    found = re.findall(rf"(?m)^worst slack {side} (\S+)\s*$", text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} lines 'worst slack {side}', not one")
    return number(found[0], f"worst slack {side}")


def output_paths(text, port="code", bits=CODE_BITS):
    """Data arrival and slack of the max path to each bit of an output port, in ns.

    text holds report_checks -format full_clock_expanded with one path to each bit, timed
    with the clock propagated.
    """
    paths = {}
    for path in re.split(r"(?m)^Startpoint: ", text)[1:]:
        endpoint = re.search(r"(?m)^Endpoint: (\S+) \(output port", path)
        if endpoint is None:
            raise ValueError("a path ends at no output port")
        name = endpoint.group(1)
        if "(ideal)" in path:
            raise ValueError(f"the path to {name} has an ideal clock")
        if not re.search(r"(?m)^Path Type: max\s*$", path):
            raise ValueError(f"the path to {name} is not a max path")
        arrival = re.search(r"(?m)^\s*(\S+)\s+data arrival time\s*$", path)
        if arrival is None:
            raise ValueError(f"the path to {name} has no data arrival time")
        slack = re.search(r"(?m)^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", path)
        if slack is None:
            raise ValueError(f"the path to {name} has no slack")
        if name in paths:
            raise ValueError(f"two paths end at {name}")
        paths[name] = (number(arrival.group(1), f"the arrival at {name}"),
                       number(slack.group(1), f"the slack at {name}"))

    expected = {f"{port}[{bit}]" for bit in range(bits)}
    missing = sorted(expected - set(paths))
    other = sorted(set(paths) - expected)
    if missing or other:
        raise ValueError(f"paths missing to {missing} and found to {other}")
    return paths


def clock_to_output(text, port="code", bits=CODE_BITS):
    """Latest data arrival over the bits of an output port, in ns from the clock edge."""
    return max(arrival for arrival, _ in output_paths(text, port, bits).values())


def output_slack(text, port="code", bits=CODE_BITS):
    """Least setup slack over the bits of an output port, in ns."""
    return min(slack for _, slack in output_paths(text, port, bits).values())


def worst(values):
    """The least of a corner figure over the corners."""
    values = list(values)
    if not values:
        raise ValueError("no corners given")
    for value in values:
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"corner figure {value!r} is not a finite number")
    return min(values)


def route_violations(log, report):
    """Violations left by the detailed router.

    log is the route step's log and report its DRC report. The count in the last
    iteration of the log has to match the violations that the report lists.
    """
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ValueError("the route log has no 'Number of violations' line")
    count = int(counts[-1])

    listed = len(re.findall(r"(?m)^violation type: ", report))
    if listed != count:
        raise ValueError(f"the route log ends at {count} violations, its DRC report lists {listed}")
    return count


def cell_count(text):
    """Instances of the routed design that hold logic, from report_cell_usage.

    Fill, tap and endcap cells are left out.
    """
    tables = re.findall(r"(?ms)^Cell type report:.*?\n(.*?^\s*Total\s+\d+\s+\S+\s*$)", text)
    if not tables:
        raise ValueError("no cell type report with a Total row")

    rows = {}
    for line in tables[-1].splitlines():
        row = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+(\S+)\s*", line)
        if row is None:
            raise ValueError(f"unreadable cell type row {line!r}")
        rows[row.group(1)] = int(row.group(2))

    total = rows.pop("Total")
    if not rows or sum(rows.values()) != total:
        raise ValueError(f"cell type rows add up to {sum(rows.values())}, the Total row says {total}")
    return total - sum(rows.get(name, 0) for name in PHYSICAL_ROWS)
