"""ngspice runs for the command benches."""

import concurrent.futures
import os
import pathlib
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"

# the oscillator's code widths: 16 bands as a 15-row thermometer, the fine code, the P-path code
BANDS = 16
FINE_BITS = 12
IP_BITS = 6

# One band row conducts as 3200 fine LSBs (200 units against 1/16 unit), 0.781 of the fine span.
BAND_STEP_CODES = 3200

# Decks a bench runs side by side; signoff's workers times this stays within the cores.
DECKS_AT_ONCE = 2


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


def signoff_paths():
    """Return the header and cell netlist that signoff gives a command bench."""
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist, folder


def prepare(folder):
    """Make a run folder with the kit's .spiceinit beside the deck."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    source = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT / "libs.tech/ngspice/.spiceinit"
    if not source.is_file():
        raise SimulationError(f"{source} is missing: the kit's ngspice set-up is needed")
    shutil.copy(source, folder / ".spiceinit")
    return folder


def run(deck, folder, name="run"):
    """Write DECK into FOLDER as NAME.sp, run ngspice in batch on one thread and return its log."""
    folder = prepare(folder)
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=env, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / f"{name}.log").read_text(errors="replace")
    # ngspice can exit 0 after a failed analysis, so the log is read too
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed in {folder / name}.sp: " + "; ".join(bad[:3] or [f"exit {result.returncode}"]))
    return text


def run_all(jobs, workers=DECKS_AT_ONCE):
    """Run (deck, folder, name) jobs, WORKERS at a time; return their logs in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        return [future.result() for future in futures]


def cpu_minutes():
    """Return the CPU time of this process and its finished children, in minutes."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def bench_main(name, main):
    """Run a command bench's MAIN and print its CPU minutes; a failed run or an unreadable
    result exits 1 with its reason, after the CPU minutes it spent."""
    try:
        main()
    except (RuntimeError, ValueError, KeyError, IndexError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        print(f"cpu_min = {cpu_minutes():.3f}")
        sys.exit(1)
    print(f"cpu_min = {cpu_minutes():.3f}")


def held_codes(band, fine, resistance, bands=BANDS, fine_bits=FINE_BITS, ip_bits=IP_BITS):
    """Return sources that hold the oscillator's codes through a series resistance, P-path off."""
    lines = []
    for k in range(bands - 1):
        level = "0" if k < band else "{vdd}"
        lines.append(f"Vbandb{k} bandb{k}_s 0 {level}\nRbandb{k} bandb{k}_s bandb{k} {resistance}")
    for k in range(fine_bits):
        level = "0" if (fine >> k) & 1 else "{vdd}"
        lines.append(f"Vfineb{k} fineb{k}_s 0 {level}\nRfineb{k} fineb{k}_s fineb{k} {resistance}")
    for k in range(ip_bits):
        lines.append(f"Vipb{k} ipb{k}_s 0 {{vdd}}\nRipb{k} ipb{k}_s ipb{k} {resistance}")
    return "\n".join(lines)


def deck(title, header, netlist, body):
    """Assemble a deck: title line, the corner's header, the cells and the bench body."""
    return f"* {title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"
