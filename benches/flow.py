"""Flow bench: the logic through the stock flow, then its figures."""

import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from doorail import flow_report, spice  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
REPORTS = pathlib.Path("reports") / "ihp-sg13g2" / "doorail_logic" / "base"


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")) / "orfs"
    folder.mkdir(parents=True, exist_ok=True)

    # Run the flow, its log beside the work folder
    print(f"flow: running {SCRIPT.relative_to(ROOT)} in {folder}", flush=True)
    with open(folder.parent / "flow.log", "w") as log:
        result = subprocess.run([str(SCRIPT), str(folder)], cwd=ROOT, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        tail = (folder.parent / "flow.log").read_text(errors="replace").splitlines()[-5:]
        raise RuntimeError(f"the flow stopped with exit {result.returncode}: " + " | ".join(tail))

    # Print the figures, the worst corner first
    for name, value in flow_report.figures(folder / REPORTS).items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    spice.bench_main("flow", main)
