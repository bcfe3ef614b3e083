"""Build the logic's Verilator library for ngspice's d_cosim."""

import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = ROOT / "rtl" / "doorail_cosim.v"


def build(folder):
    """Compile rtl/ into FOLDER/doorail_cosim.so and return its path."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not TOP.is_file() or not sources:
        raise FileNotFoundError(f"the logic's sources are missing under {ROOT / 'rtl'}")

    # vlnggen exits 0 when Verilator fails, so an old library must not survive a failed build
    library = folder / "doorail_cosim.so"
    library.unlink(missing_ok=True)

    # vlnggen names the library after the first .v file, so the cosim top goes first
    command = (["ngspice", "vlnggen", "--", "--build-jobs", "1", "--top-module", "doorail_cosim", str(TOP)]
               + [str(path) for path in sources])
    print("building the cosim library in", folder, file=sys.stderr)
    with open(folder / "vlnggen.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not library.is_file():
        raise RuntimeError(f"vlnggen failed (exit {result.returncode}); see {folder / 'vlnggen.log'}")
    return library


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m doorail.cosim FOLDER")
    print(build(sys.argv[1]))
