"""Block benches at the crossings"""

import argparse
import dataclasses
import json
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS_FILE = ROOT / "benches" / "crossings_corners.toml"
GENERATOR = "make crossings (doorail/crossings.py)"

CROSSINGS = {
    "ss_cold": "slow and cold",
    "ff_hot": "fast and hot at low supply",
    "ff_hot_high": "fast and hot at high supply",
    "ss_bcs": "slow transistors, fast passives",
    "ff_wcs": "fast transistors, slow passives",
}


@dataclasses.dataclass(frozen=True)
class Bench:
    name: str
    config: str
    decks: int
    blocks: tuple
    netlist: str


# Longest first, so the short single-deck runs fill the cores beside the long ones.
BENCHES = [
    Bench("transfer", "benches/crossings.toml", 2, ("bias", "dco", "pfd"),
          "oscillator cell extracted, other blocks schematic"),
    Bench("osc", "benches/crossings.toml", 2, ("dco", "lvlshift", "div23"), "oscillator cell extracted, other blocks schematic"),
    Bench("psr", "benches/crossings.toml", 2, ("acsc",), "oscillator cell extracted, other blocks schematic"),
    Bench("duty", "benches/crossings.toml", 2, ("dcc",), "schematic"),
    Bench("pfd", "benches/crossings.toml", 1, ("pfd",), "schematic"),
    Bench("divider", "benches/crossings.toml", 1, ("lvlshift", "div23", "divider"), "schematic"),
    Bench("pump", "benches/crossings.toml", 1, ("dco", "bias"), "oscillator cell extracted, other blocks schematic"),
    Bench("bias", "benches/crossings.toml", 1, ("bias",), "schematic"),
    Bench("ring", "benches/crossings_dco.toml", 1, ("dco",), "oscillator cell extracted, other blocks schematic"),
]

BLOCKS = ("bias", "dco", "lvlshift", "div23", "divider", "pfd", "acsc", "dcc")

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
ROW = re.compile(r"^row (\S+), (.+)$")


def figures(text):
    """Return {name: value} of the 'name = number' lines of a bench's log, the last value of
    each name, in the order the names first appear."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip("\r"))
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"figure {match.group(1)} is no number: {match.group(2)!r}") from None
        found[match.group(1)] = value
    return found


def verdicts(text, corner):
    """Return {row: signoff's verdict} from the rows that signoff sim printed for CORNER."""
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if match:
            verdict = match.group(2)
            rows[match.group(1)] = verdict.removesuffix(f" at {corner}")
    return rows


def commit():
    """Return the commit the runs start on, marked when the tree has uncommitted changes."""
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def corners():
    """Return the crossings' corner entries from the configuration they come from."""
    with open(CORNERS_FILE, "rb") as handle:
        entries = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    missing = set(CROSSINGS) - set(entries)
    if missing:
        raise KeyError(f"{CORNERS_FILE} lacks the crossings {sorted(missing)}")
    return entries


def run(benches, folder, cores):
    """Run every bench at every crossing through signoff sim, within CORES, and return the
    results of each run: exit status, CPU minutes, wall seconds and the commit."""
    jobs = [(bench, corner) for bench in benches for corner in CROSSINGS]
    results = {}
    running = {}
    free = cores
    start = time.time()
    revision = commit()
    while jobs or running:
        for job in list(jobs):
            bench, corner = job
            if bench.decks > free:
                continue
            out = folder / bench.name / corner
            log = folder / "logs" / f"{bench.name}.{corner}.log"
            log.parent.mkdir(parents=True, exist_ok=True)
            command = ["signoff", "sim", bench.config, bench.name, "--corner", corner, "--samples", "0",
                       "-j", "1", "--out", str(out)]
            with open(log, "w") as handle:
                process = subprocess.Popen(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT,
                                           stdin=subprocess.DEVNULL)
            running[process.pid] = (job, process, time.time())
            free -= bench.decks
            jobs.remove(job)
            print(f"crossings: {bench.name} at {corner} started", flush=True)
        pid, wait_status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        (bench, corner), process, started = running.pop(pid)
        process.returncode = os.waitstatus_to_exitcode(wait_status)
        free += bench.decks
        minutes = (usage.ru_utime + usage.ru_stime) / 60
        results[f"{bench.name}.{corner}"] = {"exit": process.returncode, "cpu_min": round(minutes, 3),
                                             "wall_s": round(time.time() - started, 1), "commit": revision}
        print(f"crossings: {bench.name} at {corner} ended with exit {process.returncode}, "
              f"{minutes:.2f} CPU minutes", flush=True)
    print(f"crossings: {len(results)} runs in {time.time() - start:.0f} s", flush=True)
    return results


def read_run(folder, bench, corner):
    """Return (verdicts, figures, messages) of one bench at one crossing from its logs."""
    log = folder / "logs" / f"{bench.name}.{corner}.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    rows = verdicts(text, corner)
    run_folder = folder / bench.name / corner / "spec" / bench.name / corner
    own = run_folder / "command.log"
    if not own.is_file():
        own = run_folder / "run.log"
    printed = figures(own.read_text(errors="replace")) if own.is_file() else {}

    # keep what signoff said beyond the rows and the figures it lists
    messages = []
    for line in text.splitlines():
        line = line.strip()
        if not line or ROW.match(line) or line.startswith("Not a sign-off"):
            continue
        if line.startswith(f"{bench.name} {corner}: ") and printed and not rows:
            continue
        if line.startswith(f"{bench.name} {corner}: ") and rows:
            continue
        messages.append(line)
    return rows, printed, messages


def status(result, rows, printed):
    """Return 'met' or what failed in one run: the missed rows, then those not measured."""
    if result is None:
        return "not run"
    missed = [name for name, verdict in rows.items() if verdict.startswith("missed")]
    other = [name for name, verdict in rows.items() if not verdict.startswith(("met", "missed"))]
    parts = []
    if missed:
        parts.append("misses " + ", ".join(missed))
    if other and len(other) == len(rows):
        parts.append("bench failed, no row measured")
    elif other:
        parts.append("not measured: " + ", ".join(other))
    if not parts and result["exit"] != 0:
        parts.append(f"bench failed (exit {result['exit']})")
    if not parts and not printed:
        parts.append("no figures")
    if not parts and not rows:
        parts.append("ran, no rows")
    return "; ".join(parts) or "met"


def short(verdict):
    """Return a verdict without the run folder that it points to."""
    return re.sub(r"; see \S+$", "", verdict)


def cell(text):
    return str(text).replace("|", "/")


def number(value):
    return f"{value:.4g}"


def table(results, folder, benches, cores):
    """Return the crossings table as markdown."""
    entries = corners()
    revisions = sorted({result["commit"] for result in results.values()})
    total = sum(result["cpu_min"] for result in results.values())
    names = list(CROSSINGS)
    lines = [f"Generated by {GENERATOR} from its runs; edit the generator, not this file.", "",
             "# Block benches at the crossings", "",
             f"Each block's shortest bench, and the osc bench that holds the oscillator's range rows, "
             f"ran once at each crossing of the specification's ranges, through `signoff sim` on the "
             f"configurations benches/crossings.toml and benches/crossings_dco.toml, on commit "
             f"{' and '.join(revisions)}. The runs took {total:.1f} CPU-minutes on at most {cores} cores. "
             f"A verdict of signoff reads 'on the schematic' when any block of its bench is a schematic, "
             f"and the netlist line of each bench says which blocks are.", "",
             "| crossing | process | VDD (V) | temperature (°C) | res, cap, hbt |", "|---|---|---|---|---|"]
    for name in names:
        entry = entries[name]
        lines.append(f"| {name} ({CROSSINGS[name]}) | {entry['process']} | {entry['vdd']} | {entry['temp']} | "
                     f"{entry['res']}, {entry['cap']}, {entry['hbt']} |")

    read = {(bench.name, corner): read_run(folder, bench, corner) for bench in benches for corner in names}
    states = {key: status(results.get(f"{key[0]}.{key[1]}"), *read[key][:2]) for key in read}

    lines += ["", "## Blocks", "", "| block | bench | " + " | ".join(names) + " |",
              "|---|---|" + "---|" * len(names)]
    for block in BLOCKS:
        for bench in benches:
            if block in bench.blocks:
                lines.append(f"| {block} | {bench.name} | "
                             + " | ".join(cell(states[(bench.name, corner)]) for corner in names) + " |")

    for bench in benches:
        lines += ["", f"## {bench.name}", "",
                  f"Blocks: {', '.join(bench.blocks)}. Netlist: {bench.netlist}.", ""]
        costs = [results.get(f"{bench.name}.{corner}") for corner in names]
        lines += ["| | " + " | ".join(names) + " |", "|---|" + "---|" * len(names),
                  "| status | " + " | ".join(cell(states[(bench.name, corner)]) for corner in names) + " |",
                  "| CPU-minutes | " + " | ".join(f"{cost['cpu_min']:.2f}" if cost else "not run" for cost in costs)
                  + " |"]
        row_names = list(dict.fromkeys(name for corner in names for name in read[(bench.name, corner)][0]))
        for name in row_names:
            lines.append(f"| row {name} | " + " | ".join(
                cell(short(read[(bench.name, corner)][0].get(name, "no verdict"))) for corner in names) + " |")
        figure_names = list(dict.fromkeys(name for corner in names for name in read[(bench.name, corner)][1]))
        for name in figure_names:
            values = [read[(bench.name, corner)][1].get(name) for corner in names]
            lines.append(f"| {name} | " + " | ".join("not printed" if value is None else number(value)
                                                     for value in values) + " |")
        for corner in names:
            for message in read[(bench.name, corner)][2]:
                lines.append(f"\nAt {corner}: {cell(message)}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/crossings")
    parser.add_argument("--table", default="doc/runs/crossings.md")
    parser.add_argument("--cores", type=int, default=3)
    parser.add_argument("--only", default="", help="benches to rerun, with commas; the others keep their runs")
    parser.add_argument("--table-only", action="store_true", help="write the table from the runs already made")
    arguments = parser.parse_args()
    folder = ROOT / arguments.folder
    chosen = [bench for bench in BENCHES if not arguments.only or bench.name in arguments.only.split(",")]
    if arguments.only and len(chosen) != len(set(arguments.only.split(","))):
        sys.exit(f"crossings: unknown bench in {arguments.only}; the benches are "
                 + ", ".join(bench.name for bench in BENCHES))
    if max(bench.decks for bench in chosen) > arguments.cores:
        sys.exit(f"crossings: a bench runs more decks than the {arguments.cores} cores")
    store = folder / "results.json"
    results = json.loads(store.read_text()) if arguments.only and store.is_file() else {}
    if arguments.table_only:
        results = json.loads(store.read_text())
    else:
        results.update(run(chosen, folder, arguments.cores))
        store.write_text(json.dumps(results, indent=1))
    (ROOT / arguments.table).write_text(table(results, folder, BENCHES, arguments.cores))
    print(f"crossings: table in {arguments.table}")
    failed = [key for key, result in results.items() if result["exit"] != 0]
    print(f"crossings: {len(failed)} of {len(results)} runs exited non-zero" + (": " + ", ".join(failed) if failed else ""))


if __name__ == "__main__":
    main()
