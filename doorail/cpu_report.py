"""CPU minutes of each bench in a sign-off run"""

import pathlib
import re
import sys

CPU_LINE = re.compile(r"^cpu_min = ([0-9.eE+-]+)\s*$", re.M)


def collect(spec_folder):
    """Return {bench: [CPU minutes of each run]} from the command logs under SPEC_FOLDER.

    A run whose log prints no cpu_min line counts as missing, so the caller can say so."""
    spec_folder = pathlib.Path(spec_folder)
    if not spec_folder.is_dir():
        raise FileNotFoundError(f"{spec_folder} does not exist: no sign-off run to report")
    runs = {}
    for log in sorted(spec_folder.glob("*/**/command.log")):
        bench = log.relative_to(spec_folder).parts[0]
        found = CPU_LINE.findall(log.read_text(errors="replace"))
        runs.setdefault(bench, []).append(float(found[-1]) if found else None)
    if not runs:
        raise FileNotFoundError(f"no command logs under {spec_folder}")
    return runs


def report(runs):
    """Return the report's lines: each bench's runs and CPU minutes, then the sum."""
    lines = []
    total = 0.0
    for bench, values in sorted(runs.items(), key=lambda item: -sum(v or 0 for v in item[1])):
        known = [v for v in values if v is not None]
        missing = len(values) - len(known)
        total += sum(known)
        note = f", {missing} without a cpu_min line" if missing else ""
        lines.append(f"{bench:10s} {len(values):3d} runs {sum(known):8.1f} CPU minutes{note}")
    lines.append(f"{'sum':10s} {sum(len(v) for v in runs.values()):3d} runs {total:8.1f} CPU minutes")
    return lines


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m doorail.cpu_report SPEC_FOLDER")
    try:
        runs = collect(argv[1])
    except FileNotFoundError as error:
        sys.exit(f"cpu report: {error}")
    print("\n".join(report(runs)))


if __name__ == "__main__":
    main(sys.argv)
