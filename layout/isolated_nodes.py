"""Isolated nodes of the extracted oscillator cell"""

# Magic gives the body of each rppd resistor a node of its own, joined to the rest only by
# wiring capacitance. A node with no DC path makes the operating point singular, so each such
# node is merged into the node it couples to most, which keeps the other couplings in place.

import collections
import re
import sys


def merge(text):
    """Return TEXT with every capacitor-only inner node merged into its strongest neighbour,
    and the names of the merged nodes."""
    lines = text.splitlines()
    ports = set()
    in_header = False
    for line in lines:
        if line.lower().startswith(".subckt"):
            ports.update(line.split()[2:])
            in_header = True
        elif in_header and line.startswith("+"):
            ports.update(line[1:].split())
        else:
            in_header = False

    # nodes that any device other than a capacitor touches
    held = set(ports) | {"0"}
    couplings = collections.defaultdict(collections.Counter)
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".", "+")):
            continue
        if fields[0][0] in "Cc":
            value = parse_farads(fields[3])
            couplings[fields[1]][fields[2]] += value
            couplings[fields[2]][fields[1]] += value
        else:
            held.update(field for field in fields[1:] if "=" not in field)

    isolated = sorted(node for node in couplings if node not in held)
    target = {}
    for node in isolated:
        neighbours = [(value, other) for other, value in couplings[node].items() if other != node]
        if not neighbours:
            raise ValueError(f"node {node} has no neighbour to merge into")
        target[node] = max(neighbours)[1]

    def resolve(node):
        seen = set()
        while node in target:
            if node in seen:
                raise ValueError(f"isolated nodes couple only to each other: {sorted(seen)}")
            seen.add(node)
            node = target[node]
        return node

    merged = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][:1] in "Cc" and len(fields) >= 4 and (fields[1] in target or fields[2] in target):
            first, second = resolve(fields[1]), resolve(fields[2])
            if first == second:
                continue
            line = " ".join([fields[0], first, second] + fields[3:])
        merged.append(line)
    return "\n".join(merged) + "\n", isolated


def parse_farads(text):
    found = re.fullmatch(r"([0-9.eE+-]+)([afpnum]?)", text)
    if not found:
        raise ValueError(f"unreadable capacitance {text}")
    scale = {"": 1, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[found.group(2)]
    return float(found.group(1)) * scale


def main(path):
    with open(path) as handle:
        text, isolated = merge(handle.read())
    with open(path, "w") as handle:
        handle.write(text)
    print(f"isolated nodes merged into their strongest neighbour: {', '.join(isolated) or 'none'}")


if __name__ == "__main__":
    main(sys.argv[1])
