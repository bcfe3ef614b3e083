"""Capacitor order of the extracted oscillator cell"""

# Magic lists the wiring capacitors in another order on every run and rounds their sums
# differently in their last digits, so the fitted loop of one build settles some codes from that of
# the next. The capacitors are therefore written in the order of their nodes with three
# significant digits, which is far finer than the extraction's own accuracy, so every build of
# the same layout simulates exactly the same netlist.

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from isolated_nodes import parse_farads  # noqa: E402

DIGITS = 3


def sort(text):
    """Return TEXT with its capacitors gathered before the subcircuit's end, each pair of nodes in
    name order, sorted by nodes, rounded to DIGITS significant digits and numbered afresh, and
    the number written."""
    lines = text.splitlines()
    capacitors, kept = [], []
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1] in "Cc":
            if len(fields) != 4:
                raise ValueError(f"unreadable capacitor line: {line}")
            first, second = sorted(fields[1:3])
            farads = parse_farads(fields[3])
            if farads < 0:
                raise ValueError(f"negative capacitor: {line}")

            # drop the zero capacitors that Magic writes between some wires
            if farads > 0:
                capacitors.append((first, second, float(f"{farads * 1e15:.{DIGITS}g}")))
        else:
            kept.append(line)

    # write them just before .ends
    ends = [k for k, line in enumerate(kept) if line.lower().startswith(".ends")]
    if capacitors and len(ends) != 1:
        raise ValueError("the netlist holds capacitors but not exactly one .ends")
    written = [f"C{k} {first} {second} {femto:g}f" for k, (first, second, femto) in enumerate(sorted(capacitors))]
    if capacitors:
        kept[ends[0]:ends[0]] = written
    return "\n".join(kept) + "\n", len(written)


def main(path):
    with open(path) as handle:
        text, count = sort(handle.read())
    with open(path, "w") as handle:
        handle.write(text)
    print(f"capacitors sorted by their nodes, to {DIGITS} significant digits: {count}")


if __name__ == "__main__":
    main(sys.argv[1])
