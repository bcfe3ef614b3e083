"""Datasheet from a sign-off run"""

import argparse
import csv
import math
import os
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
TEMPLATE = pathlib.Path(__file__).with_name("datasheet_template.md")
GENERATOR = "doorail/datasheet.py (make datasheet)"
CORNERS = ("tt", "ss", "ff")
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TUNING_HEADER = ["band", "fine", "frequency_hz"]
TRANSIENT_HEADER = ["time_s", "phase_error_ps", "vddi_v", "fine", "band"]
UNITS = {"us": "µs", "um2": "µm²", "uA": "µA", "ua": "µA"}
PLOT_DPI = 100
PLOT_LIMIT = 300_000
NOT_MEASURED = "not measured in this run"

# Performance table: the sections in order, and each row's name in the datasheet. A row that
# is not listed here still appears, under its own description, in the last section.
SECTIONS = [
    ("Frequency and tuning", [
        ("band_low", "Lowest frequency, band 0 at fine code 0"),
        ("range_low_margin", "Lowest frequency, design margin for the layout"),
        ("band_high", "Highest frequency, band 15 at fine code 4095"),
        ("range_high_margin", "Highest frequency, design margin for the layout"),
        ("dco_fmax", "Highest frequency, oscillator cell alone"),
        ("band_overlap", "Least overlap of adjacent bands, in % of the fine span"),
        ("fine_lsb", "Largest fine step, every band and carry, in % of f"),
        ("landing_margin", "Band-step landing margin, in fine spans"),
        ("vddi_headroom", "VDD less the highest VDDI"),
    ]),
    ("Loop dynamics", [
        ("bandwidth_n8", "Closed-loop bandwidth, N = 8"),
        ("bandwidth_n8_tt", "Closed-loop bandwidth, N = 8, typical corner"),
        ("peaking_n8", "Peaking, N = 8"),
        ("bandwidth_n15", "Closed-loop bandwidth, N = 15"),
        ("peaking_n15", "Peaking, N = 15"),
        ("relock_up", "Relock from the stored code, N = 8 to 15"),
        ("relock_down", "Relock from the stored code, N = 15 to 8"),
        ("lock_after_hop", "LOCK after a hop's divider release, on this run's fits; fits differing in the "
                           "fifth digit read 2.06 to 2.44 µs, so it is not held within 2 µs (open items)"),
        ("relock_table", "Phase error 2 µs after each table hop"),
        ("relock_stale", "Relock from an entry 0.5 % off"),
        ("step_overshoot", "Fine-code overshoot after a phase step in lock"),
        ("cold_start", "Cold start to LOCK, band search included"),
        ("lock_tt", "Phase error in lock, N = 8 and 15, typical corner"),
        ("lock", "Phase error in lock, N = 8 and 15"),
        ("model_agreement", "Model against transistors, phase-step response"),
        ("integral_sign", "Integral path moves the code the right way (1 = yes)"),
        ("static_phase", "Static phase error"),
    ]),
    ("Clock output", [
        ("duty", "CLK_OUT duty cycle, 256 and 480 MHz, 42 and 58 % input"),
        ("duty_mismatch", "CLK_OUT duty cycle, mismatch samples"),
        ("loop_duty", "CLK_OUT duty cycle in the whole-IP runs"),
        ("loop_pulse_high", "Shortest CLK_OUT high pulse"),
        ("loop_pulse_low", "Shortest CLK_OUT low pulse"),
        ("duty_settle", "Corrector settling from park"),
        ("duty_settle_low", "Corrector settling from the low rail"),
        ("duty_settle_high", "Corrector settling from the high rail"),
        ("random_jitter", "Random jitter, 10 kHz to 16 MHz at 480 MHz (estimate)"),
        ("ref_spur", "Reference spur at 480 MHz"),
    ]),
    ("Supply", [
        ("supply_rejection", "Supply rejection of a 12 mV, 1 MHz tone"),
        ("supply_rejection_mismatch", "Supply rejection, mismatch samples"),
        ("pump_unit_low", "P-path current a unit of ip, least"),
        ("pump_unit_high", "P-path current a unit of ip, greatest"),
        ("power", "Power at 480 MHz into 300 fF"),
    ]),
    ("Size and logic", [
        ("area_dco", "Oscillator cell area"),
        ("cell_transistors", "Oscillator cell transistors"),
        ("area_logic", "Logic area"),
        ("logic_bench", "Logic bench failures"),
        ("logic_cases", "Logic bench cases"),
        ("logic_reset", "Logic outputs unknown after reset"),
        ("flow_setup", "Logic setup slack, slow and fast corners"),
        ("flow_hold", "Logic hold slack, slow and fast corners"),
        ("flow_routed", "Logic routing violations"),
    ]),
]
OTHER_SECTION = "Other rows"


class DatasheetError(ValueError):
    """An input of the datasheet that is missing or cannot be read."""


# run inputs

def need(path, what):
    """Return PATH if it is a file, else fail naming WHAT it should hold."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: no {what}")
    return path


def read_record(folder):
    """Return the commit and the state of the work tree of a run from its run.txt."""
    path = need(pathlib.Path(folder) / "run.txt", "record of the run's commit (make check writes it beside its run)")
    fields = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not found:
            raise DatasheetError(f"{path}, line {number}: not 'name = value': {line!r}")
        fields[found.group(1)] = found.group(2)
    commit, tree = fields.get("commit", ""), fields.get("tree", "")
    if not re.fullmatch(r"[0-9a-f]{40}", commit):
        raise DatasheetError(f"{path}: no commit of 40 hex digits")
    if tree not in ("clean", "modified"):
        raise DatasheetError(f"{path}: the tree must be 'clean' or 'modified', not {tree!r}")
    return {"commit": commit, "clean": tree == "clean"}


def split_cells(line):
    """Return the cells of a Markdown table line, with escaped bars kept as text."""
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def read_table(path):
    """Return the rows of signoff's spec/table.md as dicts of its columns, in order."""
    path = need(path, "performance table of the run")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line is not the table header {' | '.join(TABLE_HEADER)}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}, line {number}: not a table line of {len(TABLE_HEADER)} cells")
        rows.append(dict(zip(("about", "limit", "worst", "unit", "where", "least", "greatest", "status"), cells)))
    if not rows:
        raise DatasheetError(f"{path}: the table holds no row")
    return rows


def read_values(path):
    """Return {row: [(where, value, unit)]} from signoff's spec/values.csv."""
    path = need(path, "values file of the run")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, cells in enumerate(lines[1:], 2):
        if not cells:
            continue
        if len(cells) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(cells)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, _ = cells
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value) or not row or not where:
            raise DatasheetError(f"{path}, line {number}: no row, no place or no finite value")
        values.setdefault(row, []).append((where, number_value, unit))
    return values


def read_columns(path, header, what, integers=(), blanks=()):
    """Return the columns of a CSV file with HEADER as {name: list}; INTEGERS hold whole numbers
    and BLANKS may be empty (None)."""
    path = need(path, what)
    with open(path, newline="") as stream:
        lines = [cells for cells in csv.reader(stream) if cells]
    if not lines or lines[0] != header:
        raise DatasheetError(f"{path}: the header is not {','.join(header)}")
    if len(lines) < 3:
        raise DatasheetError(f"{path}: fewer than two rows of data")
    columns = {name: [] for name in header}
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(header):
            raise DatasheetError(f"{path}, line {number}: {len(cells)} fields, not {len(header)}")
        for name, cell in zip(header, cells):
            if cell == "" and name in blanks:
                columns[name].append(None)
                continue
            try:
                value = int(cell) if name in integers else float(cell)
            except ValueError:
                raise DatasheetError(f"{path}, line {number}: {name} {cell!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {number}: {name} is not finite")
            columns[name].append(value)
    return columns


def read_tuning(path):
    """Return {band: [(fine, frequency in Hz)]} of an oscillator bench's tuning.csv."""
    columns = read_columns(path, TUNING_HEADER, "tuning curves of the oscillator bench", integers=("band", "fine"))
    bands = {}
    for band, fine, frequency in zip(columns["band"], columns["fine"], columns["frequency_hz"]):
        if frequency <= 0:
            raise DatasheetError(f"{path}: band {band} fine {fine} has no positive frequency")
        bands.setdefault(band, []).append((fine, frequency))
    return {band: sorted(points) for band, points in sorted(bands.items())}


def read_transient(path):
    """Return the columns of a model bench's lock_transient.csv."""
    columns = read_columns(path, TRANSIENT_HEADER, "lock transient of the model bench", integers=("fine", "band"),
                           blanks=("phase_error_ps",))
    if any(later <= earlier for earlier, later in zip(columns["time_s"], columns["time_s"][1:])):
        raise DatasheetError(f"{path}: time does not rise from row to row")
    return columns


def read_phase_noise(path):
    """Return the offsets and {source: dBc/Hz} of a phase_noise.csv, or None where the run
    holds none. The last column is the total."""
    path = pathlib.Path(path)
    if not path.is_file():
        return None
    with open(path, newline="") as stream:
        lines = [cells for cells in csv.reader(stream) if cells]
    header = lines[0] if lines else []
    if len(header) < 3 or header[0] != "offset_hz" or header[-1] != "total" or len(set(header)) != len(header):
        raise DatasheetError(f"{path}: the header is not offset_hz,SOURCE,...,total")
    columns = read_columns(path, header, "phase noise of the model bench")
    offsets = columns.pop("offset_hz")
    if any(offset <= 0 for offset in offsets) or any(b <= a for a, b in zip(offsets, offsets[1:])):
        raise DatasheetError(f"{path}: the offsets are not positive and rising")
    return offsets, columns


# configuration and sources

def read_config(path, root=ROOT):
    """Return a signoff configuration with its included files merged in, included rows first."""
    path = need(pathlib.Path(root) / path, "sign-off configuration")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    included = config.pop("include", [])
    merged = {}
    for name in [included] if isinstance(included, str) else included:
        for key, value in read_config(name, root).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in config.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def drawn_cells(config):
    """Return the names of the configuration's cells that have a layout."""
    return {cell["name"] for cell in config.get("cell", []) if "layout" in cell or "extracted" in cell}


def source_of(row, config):
    """Return where a row's figure comes from: model, schematic or extracted, or both of one
    transistor kind and the model where its description names both.

    A description that says transistors (or extracted) is extracted where the bench holds a drawn
    cell or the configuration is of kind analog, and schematic otherwise. A bench that runs
    around the behavioural loop (its no_corners says so) is model, and one of the logic's stock
    flow is extracted, from its routed layout. A row whose figure names no
    bench and no drawn cell has no source; any other row that none of these decides fails."""
    about = row.get("about", "")
    bench_name, _, quantity = row["figure"].rpartition(".")
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    model = re.search(r"\bmodel\b", about) is not None
    transistors = re.search(r"\btransistors?\b|\bextracted\b", about) is not None

    if bench_name in drawn_cells(config) and quantity.endswith("_um2"):
        return "extracted"
    if bench_name not in benches:
        return None
    bench = benches[bench_name]
    cells = bench.get("cell", [])
    cells = [cells] if isinstance(cells, str) else cells
    drawn = config.get("kind") == "analog" or bool(drawn_cells(config) & set(cells))
    kind = "extracted" if drawn else "schematic"

    # the logic's flow times and measures its routed layout with extracted parasitics
    if "stock flow" in bench.get("no_corners", ""):
        return "extracted"
    if transistors and model:
        return f"{kind} and model"
    if transistors:
        return kind
    if model or "behavioural" in bench.get("no_corners", ""):
        return "model"
    raise DatasheetError(f"row {row['name']}: its description names neither transistors nor the model")


def match_rows(table, config, path="table.md"):
    """Return the configuration's rows in the table's order, each with its table line: a line
    is matched by the row's description, the first unmatched row of that description."""
    left = list(config.get("spec", []))
    matched = []
    for line in table:
        found = next((row for row in left if (row.get("about") or row["name"]) == line["about"]), None)
        if found is None:
            raise DatasheetError(f"{path}: the line {line['about']!r} is no row of the configuration")
        left.remove(found)
        matched.append((found, line))
    if left:
        raise DatasheetError(f"{path}: no line for the rows {', '.join(row['name'] for row in left)}: "
                             "not a whole sign-off run")
    return matched


# figures

def number(value):
    """Return a value with four significant digits, or whole above 10,000."""
    text = f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"
    return text.replace("-", "−")


def unit_of(unit):
    """Return a unit as the datasheet writes it."""
    return UNITS.get(unit, unit)


def limit_text(limit, unit):
    """Return signoff's 'at least A, at most B' as the datasheet writes it."""
    if limit == "no limit":
        return ""
    found = dict(re.findall(r"at (least|most) ([-+0-9.eE]+)", limit))
    if not found:
        raise DatasheetError(f"an unreadable limit {limit!r}")
    unit = f" {unit_of(unit)}" if unit else ""
    low, high = (number(float(found[key])) if key in found else None for key in ("least", "most"))
    if low is not None and high is not None:
        return f"{low} to {high}{unit}"
    return f"≥ {low}{unit}" if low is not None else f"≤ {high}{unit}"


def worst_of(row, values):
    """Return the worst of VALUES against the row's limits: the one with the least margin."""
    def margin(value):
        bars = [value - row["min"] if "min" in row else None, row["max"] - value if "max" in row else None]
        return min((bar for bar in bars if bar is not None), default=0.0)
    return min(values, key=margin)


def corner_cells(row, values):
    """Return the value shown under each corner: the worst there, or the spread of its samples."""
    if values and not any(re.split(r"[ ,]", where)[0] in CORNERS for where, _, _ in values):
        # a drawn cell's size holds at every corner
        return {corner: number(worst_of(row, [value for _, value, _ in values])) for corner in CORNERS}
    cells = {}
    for corner in CORNERS:
        here = [value for where, value, _ in values if re.split(r"[ ,]", where)[0] == corner]
        if not here:
            cells[corner] = ""
        elif len(here) > 1 and row.get("samples"):
            cells[corner] = f"{number(min(here))} to {number(max(here))} in {len(here)} samples"
        else:
            cells[corner] = number(worst_of(row, here))
    return cells


def printed_figures(spec, figure):
    """Return (corner, value, "printed") for each corner whose bench log under SPEC printed FIGURE
    (BENCH.NAME) as a line 'NAME = number'. A stretch row that signoff reads as not measured,
    because its bench prints it at fewer corners than the row holds, still shows those figures."""
    bench, _, name = figure.rpartition(".")
    found = []
    for corner in CORNERS:
        log = pathlib.Path(spec) / bench / corner / "command.log"
        if not log.is_file():
            continue
        lines = [line for line in log.read_text(errors="replace").splitlines()
                 if re.match(rf"{re.escape(name)}\s*=", line)]
        if lines:
            text = lines[-1].split("=", 1)[1].strip()
            try:
                found.append((corner, float(text), "printed"))
            except ValueError:
                raise DatasheetError(f"{log}: unreadable figure line: {lines[-1]}") from None
    return found


def performance_rows(runs):
    """Return the datasheet's performance rows by section from RUNS, a list of (config, table,
    values, record, path); each row is a dict of the cells it shows."""
    titles = {name: title for _, rows in SECTIONS for name, title in rows}
    sections = {section: [] for section, _ in SECTIONS + [(OTHER_SECTION, [])]}
    order = {name: index for index, name in enumerate(name for _, rows in SECTIONS for name, _ in rows)}
    for config, table, values, record, path in runs:
        known = {row["name"] for row in config.get("spec", [])}
        strangers = sorted(set(values) - known)
        if strangers:
            raise DatasheetError(f"{path}: values of rows the configuration does not hold: {', '.join(strangers)}")
        for row, line in match_rows(table, config, path):
            measured = values.get(row["name"], [])
            partial = not measured and row.get("stretch") and printed_figures(path, row["figure"])
            if partial:
                measured = partial
            if line["worst"] and not measured:
                raise DatasheetError(f"{path}: the table shows {row['name']} measured, the values file holds none")
            source = source_of(row, config)
            if measured and source is None:
                raise DatasheetError(f"row {row['name']}: a figure with no bench to say where it comes from")
            status = line["status"]
            label = f"{source}, {row['figure'].split('.')[0]} bench" if source else "no bench yet"
            benches = {bench["name"] for bench in config.get("bench", [])}
            if source and row["figure"].split(".")[1].endswith("_um2") and row["figure"].split(".")[0] not in benches:
                label = f"{source}, drawn layout"
            shown = {
                "name": row["name"],
                "title": titles.get(row["name"], line["about"]),
                "unit": unit_of(row.get("unit", "")),
                "limit": " ".join(filter(None, [limit_text(line["limit"], "") or "reported",
                                                "(stretch)" if row.get("stretch") else ""])),
                "status": (f"printed at {', '.join(corner for corner, _, _ in measured)} only"
                           if partial else status.replace(" (stretch)", "")),
                "source": f"{label}, run {record['commit'][:7]}" if measured else label,
                **corner_cells(row, measured),
            }
            section = next((name for name, rows in SECTIONS if row["name"] in dict(rows)), OTHER_SECTION)
            sections[section].append(shown)
    for section in sections.values():
        section.sort(key=lambda shown: order.get(shown["name"], len(order)))
    return {name: rows for name, rows in sections.items() if rows}


def performance_table(runs):
    """Return the performance table as Markdown, a sub-table per section."""
    blocks = []
    for section, rows in performance_rows(runs).items():
        lines = [f"### {section}", "",
                 "| parameter | unit | tt | ss | ff | limit | status | source |", "|---|---|---|---|---|---|---|---|"]
        for shown in rows:
            cells = [shown["title"], shown["unit"], *(shown[corner] or "–" for corner in CORNERS),
                     shown["limit"] or "–", shown["status"], shown["source"]]
            lines.append("| " + " | ".join(cell.replace("|", "\\|") for cell in cells) + " |")
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks)


def corner_table(config):
    """Return the configuration's corners as a Markdown table."""
    lines = ["| corner | process | VDD | temperature | resistors and capacitors |", "|---|---|---|---|---|"]
    for corner in config.get("corner", []):
        passives = {"wcs": "high R and C", "bcs": "low R and C"}.get(corner.get("res", ""), "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:.2f} V | "
                     f"{number(corner['temp'])} °C | {passives} |")
    if len(lines) == 2:
        raise DatasheetError("the configuration holds no corner")
    return "\n".join(lines)


# open items

def open_items(path, titles):
    """Return the pending list as (item, state) pairs: the row's datasheet name, or the item's
    key for a part not yet built, and the first sentence of its reason, with references to
    notes left out."""
    path = need(path, "pending list")
    items = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}, line {number}: an item with no reason")
        key, reason = parts
        name = key.rsplit(":", 1)[-1]
        item = titles.get(name, name.replace("_", " "))
        reason = re.sub(r"\s*\((?:see )?[\w./-]+\.md\)", "", reason)
        reason = re.sub(r";\s*(?:see )?notes/[\w.-]+\.md(?=\))", "", reason)
        if re.search(r"[\w/-]+\.(?:md|rst|txt|pdf)\b", reason):
            raise DatasheetError(f"{path}, line {number}: the reason names a document by file name")
        reason = re.sub(r"(\d) us\b", "\\1 µs", reason)
        first = re.split(r"(?<=[a-z0-9)%])\.\s+(?=[A-Z])", reason.strip(), maxsplit=1)[0].rstrip(".")
        items.append((item, first[0].upper() + first[1:] + "."))
    return items


def open_items_table(items):
    """Return the open items as a Markdown table, or a sentence where there are none."""
    if not items:
        return "Nothing is open: every row is met."
    lines = ["| item | state |", "|---|---|"]
    lines += ["| " + " | ".join(cell.replace("|", "\\|") for cell in pair) + " |" for pair in items]
    return "\n".join(lines)


# plots

def plot_metadata(record):
    """Return the PNG text fields that say how a plot was made."""
    return {"Software": GENERATOR,
            "Description": f"Generated by {GENERATOR} from the sign-off run of commit {record['commit']}"}


def save(figure, path, record):
    """Write a figure as a PNG with its metadata and check its size."""
    figure.savefig(path, dpi=PLOT_DPI, metadata=plot_metadata(record))
    size = pathlib.Path(path).stat().st_size
    if size > PLOT_LIMIT:
        raise DatasheetError(f"{path}: {size} bytes, over {PLOT_LIMIT}")


def pyplot():
    """Return matplotlib's pyplot on a backend that needs no display."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_tuning(curves, path, record):
    """Plot frequency against fine code for every band, a panel per corner."""
    plt = pyplot()
    figure, axes = plt.subplots(1, len(curves), figsize=(10, 4), sharey=True)
    colours = plt.get_cmap("viridis")
    for axis, (corner, bands) in zip(axes, curves.items()):
        for band, points in bands.items():
            axis.plot([fine for fine, _ in points], [f / 1e6 for _, f in points], marker=".", markersize=3,
                      linewidth=1, color=colours(band / max(len(bands) - 1, 1)))
        for edge in (256, 480):
            axis.axhline(edge, color="0.4", linestyle="--", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("fine code")
        axis.set_xlim(0, 4095)
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    figure.suptitle("Tuning curves, bands 0 (dark) to 15 (light), extracted oscillator cell", fontsize=10)
    figure.tight_layout()
    save(figure, path, record)
    plt.close(figure)


def plot_transient(columns, path, record):
    """Plot phase error, VDDI and fine code against time, with the band beside the code."""
    plt = pyplot()
    time = [t * 1e6 for t in columns["time_s"]]
    errors = [math.nan if e is None else e for e in columns["phase_error_ps"]]
    figure, (phase, supply, code) = plt.subplots(3, 1, figsize=(8, 6.5), sharex=True)
    phase.plot(time, errors, linewidth=0.8)
    for bound in (200, -200):
        phase.axhline(bound, color="0.4", linestyle="--", linewidth=0.8)
    phase.set_ylabel("phase error (ps)")
    supply.plot(time, columns["vddi_v"], linewidth=0.8, color="tab:green")
    supply.set_ylabel("VDDI (V)")
    code.plot(time, columns["fine"], linewidth=0.8, color="tab:purple", drawstyle="steps-post")
    code.set_ylabel("fine code")
    band = code.twinx()
    band.plot(time, columns["band"], linewidth=0.8, color="tab:orange", drawstyle="steps-post")
    band.set_ylabel("band", color="tab:orange")
    code.set_xlabel("time (µs)")
    for axis in (phase, supply, code):
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Hops 8 to 15 to 8 on the loop model, typical corner", fontsize=10)
    figure.tight_layout()
    save(figure, path, record)
    plt.close(figure)


def plot_phase_noise(offsets, sources, path, record):
    """Plot single-sideband phase noise by source and the total against offset."""
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 4.5))
    for name, values in sources.items():
        total = name == "total"
        axis.semilogx(offsets, values, label=name, linewidth=2 if total else 1, color="black" if total else None)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Phase noise at 480 MHz by source, typical corner (estimate)", fontsize=10)
    figure.tight_layout()
    save(figure, path, record)
    plt.close(figure)


# document

def run_text(record):
    """Return how the datasheet names a run."""
    tree = "" if record["clean"] else ", with changes not committed"
    return f"commit {record['commit'][:7]}{tree}"


def fill(template, fields):
    """Replace each @NAME@ of TEMPLATE by its field; a field left over or missing fails."""
    wanted = set(re.findall(r"@([A-Z_]+)@", template))
    if wanted != set(fields):
        raise DatasheetError(f"the template's fields {sorted(wanted)} are not the generator's {sorted(fields)}")
    for name, text in fields.items():
        template = template.replace(f"@{name}@", text)
    return template


def register_table(readme):
    """Return the register table of the README: the Markdown table whose header starts with
    'register'."""
    lines = need(readme, "README with the register table").read_text().splitlines()
    start = next((k for k, line in enumerate(lines) if re.match(r"\|\s*register\s*\|", line)), None)
    if start is None:
        raise DatasheetError(f"{readme}: no register table")
    end = start
    while end < len(lines) and lines[end].startswith("|"):
        end += 1
    return "\n".join(lines[start:end])


def build(run, cell_run, out, root=ROOT, config="signoff/doorail.toml", cell_config="signoff/dco.toml",
          pending=ROOT / "signoff" / "pending", readme=ROOT / "README.md", layout=ROOT / "doc" / "dco_layout.png"):
    """Write the datasheet and its plots into OUT from the sign-off runs RUN (the IP) and
    CELL_RUN (the drawn oscillator cell). The configurations lie under ROOT, as signoff reads
    them."""
    run, cell_run, out, root = (pathlib.Path(p) for p in (run, cell_run, out, root))
    print(f"datasheet: reading {run} and {cell_run}", file=sys.stderr)
    ip_config, dco_config = read_config(config, root), read_config(cell_config, root)
    runs = []
    for folder, configuration in ((run, ip_config), (cell_run, dco_config)):
        record = read_record(folder)
        table = read_table(folder / "spec" / "table.md")
        values = read_values(folder / "spec" / "values.csv")
        runs.append((configuration, table, values, record, folder / "spec"))
    record = runs[0][3]
    if runs[1][3]["commit"] != record["commit"]:
        print(f"datasheet: the cell's run is of commit {runs[1][3]['commit'][:7]}, the IP's of "
              f"{record['commit'][:7]}", file=sys.stderr)

    # read every plot input before writing anything
    curves = {corner: read_tuning(run / "spec" / "osc" / corner / "tuning.csv") for corner in CORNERS}
    transient = read_transient(run / "spec" / "model" / "tt" / "lock_transient.csv")
    noise = read_phase_noise(run / "spec" / "model" / "tt" / "phase_noise.csv")
    performance = performance_table(runs)
    titles = {name: title for _, rows in SECTIONS for name, title in rows}
    items = open_items(pending, titles)
    registers = register_table(readme)
    layout = need(layout, "layout picture (make layout-png)").resolve()

    # plots
    out.mkdir(parents=True, exist_ok=True)
    print("datasheet: plotting the tuning curves, the lock transient and the phase noise", file=sys.stderr)
    plot_tuning(curves, out / "tuning_curves.png", record)
    plot_transient(transient, out / "lock_transient.png", record)
    noise_path = out / "phase_noise.png"
    if noise is None:
        noise_path.unlink(missing_ok=True)
        noise_text = (f"Phase noise by source: {NOT_MEASURED}. The run's model bench wrote no phase-noise "
                      "estimate, so no plot is given.")
    else:
        plot_phase_noise(*noise, noise_path, record)
        noise_text = (f"![phase noise by source](phase_noise.png)\n\n*Phase noise at 480 MHz by source, an "
                      f"estimate from the model bench at tt (model, run {run_text(record)}). Plot generated by "
                      f"{GENERATOR}.*")

    run_line = run_text(record)
    if runs[1][3]["commit"] != record["commit"]:
        run_line = f"{run_line} (the IP) and {run_text(runs[1][3])} (the oscillator cell alone)"
    fields = {
        "GENERATED": f"Generated by {GENERATOR} from the sign-off run of {record['commit']}"
                     f"{'' if record['clean'] else ' (tree with changes not committed)'}. Do not edit.",
        "RUN": run_line,
        "CORNERS": corner_table(ip_config),
        "REGISTERS": registers,
        "PERFORMANCE": performance,
        "TUNING": (f"![tuning curves](tuning_curves.png)\n\n*Frequency against fine code for each band at tt, ss "
                   f"and ff, from the oscillator bench (extracted, run {run_line}). Plot generated by "
                   f"{GENERATOR}.*"),
        "TRANSIENT": (f"![lock transient](lock_transient.png)\n\n*Phase error at the PFD, VDDI and the fine code "
                      f"(band on the right axis) through hops 8 to 15 to 8 at tt (model, run {run_line}). Gaps in "
                      f"the phase error are the divider holds of each hop. Plot generated by {GENERATOR}.*"),
        "NOISE": noise_text,
        "LAYOUT": (f"![layout of the oscillator cell]({os.path.relpath(layout, out.resolve())})\n\n*The drawn oscillator cell, made by make "
                   "layout-png from the layout script of the same tree.*"),
        "OPEN": open_items_table(items),
    }
    text = fill(need(TEMPLATE, "datasheet template").read_text(), fields)
    (out / "datasheet.md").write_text(text)
    print(f"datasheet: wrote {out / 'datasheet.md'}", file=sys.stderr)
    return out / "datasheet.md"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/doorail", help="the IP's sign-off run folder")
    parser.add_argument("--cell-run", default="build/signoff/dco", help="the drawn cell's sign-off run folder")
    parser.add_argument("--out", default="doc", help="folder of the datasheet and its plots")
    arguments = parser.parse_args(argv)
    try:
        build(arguments.run, arguments.cell_run, arguments.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
