"""The logic in ngspice: Verilator library, d_cosim vectors and register writes."""

import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = ROOT / "rtl" / "doorail_cosim.v"


def _bits(name, width):
    return [f"{name}{k}" for k in range(width - 1, -1, -1)]


# The cosim top's one input vector, MSB first as a d_cosim instance lists it
IN_PORTS = _bits("REG_DATA", 16) + _bits("REG_ADDR", 4) + ["REG_WE", "DIV", "BB", "RST_N", "REF"]

# Output vectors in the order of the generated model (vlnggen puts 16-bit vectors ahead of wider
# ones), each MSB first
OUT_VECTORS = [
    ("out_read", _bits("RDATA", 16)),
    ("out_codes", [f"REPB{k}" for k in range(11, 7, -1)] + _bits("BANDB", 15) + _bits("FINEB", 12)),
    ("out_control", _bits("IPB", 6) + ["RSTB", "DIVP2", "DIVP1", "DIVP0", "ACSC_RST", "ACSC_EN",
                                       "DCC_EN", "CLK_EN", "BIAS_EN", "LOCK", "CAL_FAIL",
                                       "REFUSED"]),
]
OUTPUTS = [bit for _, bits in OUT_VECTORS for bit in bits]
IN_VECTOR = ("in", IN_PORTS)

# Register addresses
REGISTERS = {
    "CONTROL": 0,
    "N": 1,
    "GEARS": 2,
    "IP": 3,
    "PRELOAD_CODE": 4,
    "PRELOAD_COMMIT": 5,
    "START_TIMES": 6,
    "ACSC_RESET": 7,
    "BAND_STEP": 8,
    "CLIMB": 9,
    "READ_INDEX": 10,
    "ENTRY_CODE": 11,
    "ENTRY_FLAGS": 12,
    "STATUS": 13,
    "LIVE_CODE": 14,
    "WINDOW": 15,
}

# Sequencer states as STATUS reads them
STATES = {0: "off", 1: "bias", 2: "switch", 3: "search", 4: "hold", 5: "run", 6: "fail"}

FRACTION_BITS = 8


def build(folder):
    """Compile rtl/ into FOLDER/doorail_cosim.so, check its vector order and return its path."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not TOP.is_file() or not sources:
        raise FileNotFoundError(f"the logic's sources are missing under {ROOT / 'rtl'}")

    # vlnggen exits 0 when Verilator fails, so an old library must not survive a failed build
    library = folder / "doorail_cosim.so"
    library.unlink(missing_ok=True)
    for header in ("inputs.h", "outputs.h", "inouts.h"):
        (folder / "doorail_cosim_obj_dir" / header).unlink(missing_ok=True)

    # vlnggen names the library after the first .v file, so the cosim top goes first
    command = (["ngspice", "vlnggen", "--", "--build-jobs", "1", "--top-module", "doorail_cosim", str(TOP)]
               + [str(path) for path in sources])
    print("building the cosim library in", folder, file=sys.stderr)
    with open(folder / "vlnggen.log", "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0 or not library.is_file():
        raise RuntimeError(f"vlnggen failed (exit {result.returncode}); see {folder / 'vlnggen.log'}")
    check_headers(folder / "doorail_cosim_obj_dir")
    return library


def header_vectors(path):
    """Return the (name, width) list of a vlnggen port header, in its order."""
    text = pathlib.Path(path).read_text()
    vectors = []
    for name, msb, lsb in re.findall(r"VL_DATA\(\d*,\s*(\w+),\s*(\d+),\s*(\d+)\)", text):
        vectors.append((name, int(msb) - int(lsb) + 1))
    return vectors


def check_headers(folder):
    """Raise if the generated model's vectors differ from IN_VECTOR and OUT_VECTORS."""
    folder = pathlib.Path(folder)
    expected = {
        "inputs.h": [(IN_VECTOR[0], len(IN_VECTOR[1]))],
        "outputs.h": [(name, len(bits)) for name, bits in OUT_VECTORS],
        "inouts.h": [],
    }
    for header, vectors in expected.items():
        path = folder / header
        if not path.is_file():
            raise RuntimeError(f"vlnggen wrote no {path}")
        found = header_vectors(path)
        if found != vectors:
            raise RuntimeError(f"{path} lists {found}, doorail/cosim.py expects {vectors}")
    for _, bits in [IN_VECTOR] + OUT_VECTORS:
        if len(bits) > 32:
            raise RuntimeError("a d_cosim vector is wider than 32 bits")


def _wrap(words, indent="+ ", width=96):
    """Join WORDS into SPICE lines no wider than WIDTH, continued with '+'."""
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def instance(library, nets=None, name="alogic", model="doorail_logic", delay="100p"):
    """Return the d_cosim instance and its .model card; NETS maps a bit name to its net."""
    nets = dict(nets or {})
    unknown = set(nets) - set(IN_PORTS) - set(OUTPUTS)
    if unknown:
        raise KeyError(f"no such logic port bits: {sorted(unknown)}")
    inputs = [nets.get(bit, bit) for bit in IN_PORTS]
    outputs = [nets.get(bit, bit) for bit in OUTPUTS]
    words = [name, "[" + inputs[0]] + inputs[1:-1] + [inputs[-1] + "]"]
    words += ["[" + outputs[0]] + outputs[1:-1] + [outputs[-1] + "]", model]
    card = f'.model {model} d_cosim(simulation="{pathlib.Path(library)}" delay={delay})'
    return _wrap(words) + "\n" + card + "\n"


# Register writes, each an (address, data) pair

def control(enable=True, acsc=True, dcc=True):
    return [(REGISTERS["CONTROL"], int(enable) | int(acsc) << 1 | int(dcc) << 2)]


def request(n):
    """Ask for N; any 16-bit value is passed on, so a bench can try one outside 8..15."""
    return [(REGISTERS["N"], n & 0xFFFF)]


def gears(acquisition=13, hop=4, lock=4, loss_run=60):
    """Set the gears as powers of two in 1/256 fine LSB a cycle, and the one-sided BB run in REF
    cycles that clears LOCK (a multiple of 4)."""
    for gear in (acquisition, hop, lock):
        if not 0 <= gear <= 15:
            raise ValueError(f"gear {gear} is outside 0..15")
    if loss_run % 4 or not 0 <= loss_run <= 60:
        raise ValueError(f"a loss-of-lock run of {loss_run} cycles is not a multiple of 4 up to 60")
    return [(REGISTERS["GEARS"], acquisition | hop << 4 | lock << 8 | loss_run // 4 << 12)]


def ip(n, code):
    _check_n(n)
    if not 0 <= code <= 63:
        raise ValueError(f"ip code {code} is outside 0..63")
    return [(REGISTERS["IP"], (n - 8) << 8 | code)]


def climb(n, after):
    """Set N's one-sided BB run, in REF cycles, after which the gear climbs."""
    _check_n(n)
    if not 1 <= after <= 63:
        raise ValueError(f"a climb after {after} cycles is out of range")
    return [(REGISTERS["CLIMB"], (n - 8) << 8 | after)]


def preload(n, band, accumulator):
    """Write N's entry: BAND and ACCUMULATOR in 1/256 fine LSB (fine * 256 + fraction)."""
    _check_n(n)
    if not 0 <= band <= 15 or not 0 <= accumulator < 1 << 20:
        raise ValueError(f"entry band {band}, accumulator {accumulator} out of range")
    fine, fraction = accumulator >> FRACTION_BITS, accumulator & 0xFF
    return [(REGISTERS["PRELOAD_CODE"], band << 12 | fine),
            (REGISTERS["PRELOAD_COMMIT"], fraction << 8 | (n - 8))]


def start_times(bias_cycles=32, settle_cycles=64):
    return [(REGISTERS["START_TIMES"], (settle_cycles & 0xFF) << 8 | (bias_cycles & 0xFF))]


def acsc_reset(cycles=12):
    return [(REGISTERS["ACSC_RESET"], cycles & 0xFF)]


def band_step(codes):
    return [(REGISTERS["BAND_STEP"], codes & 0xFFF)]


def read_index(n):
    _check_n(n)
    return [(REGISTERS["READ_INDEX"], n - 8)]


def _check_n(n):
    if not 8 <= n <= 15:
        raise ValueError(f"N = {n} is outside 8..15")


def schedule(writes, first_edge, period):
    """Give consecutive REF rising edges, from FIRST_EDGE on, to the (address, data) WRITES."""
    return [(first_edge + k * period, address, data) for k, (address, data) in enumerate(writes)]


def register_sources(writes, period, vdd, nets=None, name="aregisters", suffix="_A", rise=50e-12):
    """Return PWL sources and an adc_bridge that drive the register inputs.

    WRITES holds (time of a REF rising edge, address, data); data None only sets the address, to
    read it back. Address and data change half a period before that edge, and REG_WE is high from
    then to half a period after it, so the write is taken on that edge alone."""
    nets = dict(nets or {})
    half = period / 2
    bits = _bits("REG_DATA", 16) + _bits("REG_ADDR", 4) + ["REG_WE"]
    events = {bit: [] for bit in bits}
    for time, address, data in sorted(writes, key=lambda item: item[0]):
        start, end = time - half, time + half
        if start < 0:
            raise ValueError(f"a register access at {time:.4g} s starts before time 0")
        for k in range(4):
            events[f"REG_ADDR{k}"].append((start, address >> k & 1))
        if data is None:
            continue
        for k in range(16):
            events[f"REG_DATA{k}"].append((start, data >> k & 1))
        events["REG_WE"].append((start, 1))
        events["REG_WE"].append((end, 0))

    lines = []
    for bit in bits:
        net = nets.get(bit, bit)
        points, level = ["0", "0"], 0
        # Merge events on a femtosecond grid, so the end of one write and the start of the next
        # fall on one time and the later event wins
        merged = {}
        for time, value in events[bit]:
            merged[round(time * 1e15)] = value
        for femtoseconds in sorted(merged):
            if merged[femtoseconds] == level:
                continue
            time = femtoseconds * 1e-15
            points += [f"{time:.9g}", f"{{{vdd}*{level}}}", f"{time + rise:.9g}",
                       f"{{{vdd}*{merged[femtoseconds]}}}"]
            level = merged[femtoseconds]
        lines.append(_wrap([f"V{net}", f"{net}{suffix}", "0", "pwl(" + " ".join(points) + ")"]))
    analog = [nets.get(bit, bit) + suffix for bit in bits]
    digital = [nets.get(bit, bit) for bit in bits]
    words = [name, "[" + " ".join(analog) + "]", "[" + " ".join(digital) + "]", "register_bridge"]
    lines.append(_wrap(" ".join(words).split()))
    lines.append(f".model register_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2} "
                 "rise_delay=1p fall_delay=1p)")
    return "\n".join(lines) + "\n"


# Reading the outputs back

def band_of(bandb):
    """Return the band from the 15 BANDB levels (0 or 1), MSB first: rows conduct when low."""
    if len(bandb) != 15 or any(level not in (0, 1) for level in bandb):
        raise ValueError("BANDB needs 15 levels of 0 or 1")
    rows = [1 - level for level in reversed(bandb)]
    band = sum(rows)
    if rows != [1] * band + [0] * (15 - band):
        raise ValueError(f"BANDB {bandb} is not a thermometer code")
    return band


def code_of(bits, active_low=True):
    """Return the number that binary levels (MSB first) stand for, active low by default."""
    if not bits or any(level not in (0, 1) for level in bits):
        raise ValueError("the code needs levels of 0 or 1")
    value = 0
    for level in bits:
        value = value << 1 | (1 - level if active_low else level)
    return value


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m doorail.cosim FOLDER")
    print(build(sys.argv[1]))
