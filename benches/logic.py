"""Logic reset test in Icarus."""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_reset_tb.sv"


def run(command, folder):
    """Run COMMAND in FOLDER, echo its output to stderr and return it; raise if it fails."""
    print("running " + " ".join(command[:2]) + " ...", file=sys.stderr)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        folder.mkdir(parents=True, exist_ok=True)
        reset_test(folder)
    else:
        with tempfile.TemporaryDirectory(prefix="logic_") as folder:
            reset_test(pathlib.Path(folder))


def reset_test(folder):
    """Compile and run the reset test in FOLDER and print its figure."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no logic sources in rtl/")

    # Compile the logic with its reset test
    image = folder / "logic_reset.vvp"
    run(["iverilog", "-g2012", "-s", "logic_reset_tb", "-o", str(image), str(BENCH)]
        + [str(path) for path in sources], folder)

    # Simulate and read the count of unknown outputs
    log = run(["vvp", "-n", str(image)], folder)
    counts = re.findall(r"^unknown output bits: (\d+)$", log, re.MULTILINE)
    if len(counts) != 1:
        raise RuntimeError("the reset test printed no count of unknown output bits")
    print(f"reset_unknowns = {int(counts[0])}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
