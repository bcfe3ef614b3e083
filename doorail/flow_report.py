"""Figures of the logic's run through the stock flow"""

import pathlib
import re

CORNERS = ("slow", "fast")
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns")
DESIGN_FIGURES = ("antenna_violations", "unrouted_nets", "area_um2")
POWER_FIGURES = ("power_mw", "internal_mw", "switching_mw", "leakage_mw")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_LINE = re.compile(rf"^({'|'.join(CORNER_FIGURES)}) ({'|'.join(CORNERS)}) ({NUMBER})$")
DESIGN_LINE = re.compile(rf"^({'|'.join(DESIGN_FIGURES)}) ({NUMBER})$")
POWER_LINE = re.compile(rf"^({'|'.join(POWER_FIGURES)}) typical ({NUMBER})$")
DRC_ENTRY = re.compile(r"^violation type: \S.*$")


class ReportError(ValueError):
    """A flow report that is missing or cannot be read."""


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing: the flow did not finish that step")
    return path.read_text(errors="replace")


def parse_figures(text, source="figures.rpt"):
    """Return {figure: {corner: value}} and {figure: value} from the flow's figures report.

    Every line must parse, every corner figure must stand once at each corner and every design
    figure once."""
    by_corner = {}
    design = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = CORNER_LINE.match(line)
        if match:
            figure, corner, value = match.groups()
            if corner in by_corner.setdefault(figure, {}):
                raise ReportError(f"{source} line {number}: {figure} at {corner} given twice")
            by_corner[figure][corner] = float(value)
            continue
        match = DESIGN_LINE.match(line)
        if match:
            figure, value = match.groups()
            if figure in design:
                raise ReportError(f"{source} line {number}: {figure} given twice")
            design[figure] = float(value)
            continue
        raise ReportError(f"{source} line {number} does not parse: {line!r}")
    for figure in CORNER_FIGURES:
        missing = [corner for corner in CORNERS if corner not in by_corner.get(figure, {})]
        if missing:
            raise ReportError(f"{source} has no {figure} at {', '.join(missing)}")
    for figure in DESIGN_FIGURES:
        if figure not in design:
            raise ReportError(f"{source} has no {figure}")
    return by_corner, design


def parse_power(text, source="power.rpt"):
    """Return {figure: milliwatts} from the typical-corner power report; every line must parse
    and every figure stand once."""
    power = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = POWER_LINE.match(line)
        if not match:
            raise ReportError(f"{source} line {number} does not parse: {line!r}")
        figure, value = match.groups()
        if figure in power:
            raise ReportError(f"{source} line {number}: {figure} given twice")
        power[figure] = float(value)
    missing = [figure for figure in POWER_FIGURES if figure not in power]
    if missing:
        raise ReportError(f"{source} has no {', '.join(missing)}")
    return power


def count_drc(text, source="5_route_drc.rpt"):
    """Return the number of violations in the detailed router's DRC report.

    Each violation opens with a 'violation type:' line and its detail lines are indented; any
    other line fails."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            count += 1
        elif not line[0].isspace():
            raise ReportError(f"{source} line {number} does not parse: {line.strip()!r}")
        elif count == 0:
            raise ReportError(f"{source} line {number} comes before any violation: {line.strip()!r}")
    return count


def figures(reports):
    """Return the bench's figures from the flow's report folder, in the order they print."""
    reports = pathlib.Path(reports)
    by_corner, design = parse_figures(read_text(reports / "figures.rpt"))
    drc = count_drc(read_text(reports / "5_route_drc.rpt"))
    power = parse_power(read_text(reports / "power.rpt"))
    antenna = int(design["antenna_violations"])
    unrouted = int(design["unrouted_nets"])
    return {
        "setup_slack_ns": min(by_corner["setup_slack_ns"].values()),
        "hold_slack_ns": min(by_corner["hold_slack_ns"].values()),
        "violations": drc + antenna + unrouted,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "unrouted_nets": unrouted,
        "area_um2": design["area_um2"],
        **power,
        **{f"setup_slack_{corner}_ns": by_corner["setup_slack_ns"][corner] for corner in CORNERS},
        **{f"hold_slack_{corner}_ns": by_corner["hold_slack_ns"][corner] for corner in CORNERS},
    }
