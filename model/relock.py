"""Relock after a hop, on the loop model"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import card, deck, fit, runs, transient  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from", dest="first", type=int, default=8, help="N before the hop")
    parser.add_argument("--to", dest="second", type=int, default=15, help="N after the hop")
    parser.add_argument("--card", default=str(fit.TT_CARD), help="ring model card")
    parser.add_argument("--folder", default=str(ROOT / "build" / "relock"))
    arguments = parser.parse_args()
    for n in (arguments.first, arguments.second):
        if not 8 <= n <= 15:
            parser.error(f"N = {n} is outside 8 to 15")
    if arguments.first == arguments.second:
        parser.error("the hop needs two different N")

    # lock at FROM, hop to TO and back, from the entries the model's codes give
    folder = pathlib.Path(arguments.folder)
    parameters = card.read_card(arguments.card)
    built = deck.build(folder / "build")
    scenario, hops = runs.relock_scenario(arguments.card, parameters, arguments.first, arguments.second)
    result = deck.run(scenario, folder, f"relock_{arguments.first}_{arguments.second}", built)
    targets = [arguments.second * deck.F_REF, arguments.first * deck.F_REF]
    figures = runs.relock_figures(result, hops, targets)
    transient.write_lock_transient(result, folder / "lock_transient.csv")

    print(f"card = {arguments.card}")
    for (a, b), hop in zip(((arguments.first, arguments.second), (arguments.second, arguments.first)), figures):
        print(f"relock_{a}_to_{b}_us = {hop['relock_s'] * 1e6:.4g}")
        print(f"overshoot_{a}_to_{b}_pct = {hop['overshoot_pct']:.4g}")
    print(f"run_wall_s = {result.wall_s:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
