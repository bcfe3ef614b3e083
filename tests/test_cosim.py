"""The logic's d_cosim vectors, register writes and output decoding"""

import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

from doorail import cosim, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
T_REF = 1 / 32e6


def ip_defaults():
    """Return the RTL's default ip(N) as a dict from N."""
    logic = (ROOT / "rtl" / "doorail_logic.sv").read_text()
    field = re.search(r"IP_DEFAULT = \{([^}]*)\}", logic).group(1)
    codes = [int(code) for code in re.findall(r"6'd(\d+)", field)]
    assert len(codes) == 8
    return dict(zip(range(15, 7, -1), codes))


def test_instance_lists_inputs_then_outputs_msb_first():
    text = cosim.instance("/lib/doorail_cosim.so", nets={"REF": "ref_net", "LOCK": "lock_net"})
    words = text.replace("\n+", " ").split()
    inputs = words[1:1 + len(cosim.IN_PORTS)]
    outputs = words[1 + len(cosim.IN_PORTS):1 + len(cosim.IN_PORTS) + len(cosim.OUTPUTS)]
    assert inputs[0] == "[REG_DATA15" and inputs[-1] == "ref_net]"
    assert outputs[0] == "[RDATA15" and outputs[-1] == "REFUSED]"
    assert "lock_net" in outputs and "LOCK" not in outputs
    assert 'simulation="/lib/doorail_cosim.so"' in text


def test_instance_refuses_an_unknown_bit():
    with pytest.raises(KeyError):
        cosim.instance("x.so", nets={"FINEB12": "n"})


def test_vectors_fit_32_bits_and_match_the_rtl_widths():
    assert len(cosim.IN_PORTS) == 25
    assert [len(bits) for _, bits in cosim.OUT_VECTORS] == [16, 31, 18]
    top = (ROOT / "rtl" / "doorail_cosim.v").read_text()
    for name, bits in [cosim.IN_VECTOR] + cosim.OUT_VECTORS:
        assert re.search(rf"\[{len(bits) - 1}:0\]\s+{name}\b", top), name


def test_headers_in_another_order_are_refused(tmp_path):
    (tmp_path / "inputs.h").write_text("VL_DATA(,in,24,0)\n")
    (tmp_path / "inouts.h").write_text("")
    good = "VL_DATA(16,out_read,15,0)\nVL_DATA(,out_codes,30,0)\nVL_DATA(,out_control,17,0)\n"
    (tmp_path / "outputs.h").write_text(good)
    cosim.check_headers(tmp_path)
    swapped = "VL_DATA(,out_codes,30,0)\nVL_DATA(16,out_read,15,0)\nVL_DATA(,out_control,17,0)\n"
    (tmp_path / "outputs.h").write_text(swapped)
    with pytest.raises(RuntimeError, match="expects"):
        cosim.check_headers(tmp_path)
    (tmp_path / "outputs.h").unlink()
    with pytest.raises(RuntimeError, match="no"):
        cosim.check_headers(tmp_path)


def pwl_points(text, net):
    line = re.search(rf"^V{net} {net}_A 0\s*\n?\+?\s*pwl\(([^)]*)\)", text, re.M)
    values = line.group(1).replace("{1.2*", "").replace("}", "").split()
    return [(float(t), float(v)) for t, v in zip(values[::2], values[1::2])]


def level_at(points, time):
    times, levels = zip(*points)
    return np.interp(time, times, levels)


def test_register_writes_span_one_rising_edge_each():
    first = 5 * T_REF
    writes = cosim.schedule(cosim.request(13) + cosim.control(), first, T_REF)
    text = cosim.register_sources(writes, T_REF, 1.2)
    enable = pwl_points(text, "REG_WE")
    assert level_at(enable, first - 0.6 * T_REF) == 0
    assert level_at(enable, first) == 1 and level_at(enable, first + T_REF) == 1
    assert level_at(enable, first + 1.6 * T_REF) == 0
    data0 = pwl_points(text, "REG_DATA0")
    data2 = pwl_points(text, "REG_DATA2")
    assert level_at(data0, first) == 1 and level_at(data2, first) == 1
    assert level_at(data0, first + T_REF) == 1 and level_at(data2, first + T_REF) == 1
    address0 = pwl_points(text, "REG_ADDR0")
    assert level_at(address0, first) == 1 and level_at(address0, first + T_REF) == 0


def test_a_read_sets_the_address_alone():
    text = cosim.register_sources([(4 * T_REF, cosim.REGISTERS["STATUS"], None)], T_REF, 1.2)
    assert level_at(pwl_points(text, "REG_ADDR0"), 4 * T_REF) == 1
    assert level_at(pwl_points(text, "REG_ADDR2"), 4 * T_REF) == 1
    assert max(level for _, level in pwl_points(text, "REG_WE")) == 0


def test_an_access_before_time_zero_is_refused():
    with pytest.raises(ValueError):
        cosim.register_sources([(0.2 * T_REF, 1, 8)], T_REF, 1.2)


def test_register_helpers_pack_their_fields():
    assert cosim.preload(14, 9, 1200 << 8 | 0x40) == [(4, 9 << 12 | 1200), (5, 0x40 << 8 | 6)]
    assert cosim.ip(8, 33) == [(3, 33)]
    assert cosim.gears(12, 8, 4) == [(2, 0xF48C)]
    assert cosim.gears(13, 6, 4, 40) == [(2, 0xA46D)]
    assert cosim.request(3) == [(1, 3)]
    assert cosim.climb(15, 26) == [(9, 7 << 8 | 26)]
    assert cosim.climb(8, 1) == [(9, 1)]
    for bad in (lambda: cosim.preload(16, 0, 0), lambda: cosim.preload(8, 16, 0),
                lambda: cosim.ip(9, 64), lambda: cosim.gears(16, 8, 4),
                lambda: cosim.gears(13, 4, 4, 50), lambda: cosim.climb(8, 0), lambda: cosim.climb(15, 64),
                lambda: cosim.climb(7, 20)):
        with pytest.raises(ValueError):
            bad()


def test_band_and_codes_read_back():
    assert cosim.band_of([1] * 10 + [0] * 5) == 5
    assert cosim.band_of([1] * 15) == 0
    assert cosim.band_of([0] * 15) == 15
    assert cosim.code_of([1, 0, 1, 0]) == 0b0101
    assert cosim.code_of([1, 0, 1, 0], active_low=False) == 0b1010
    for garbled in ([1] * 9 + [0, 1] + [0] * 4, [1] * 14, [1] * 14 + [2]):
        with pytest.raises(ValueError):
            cosim.band_of(garbled)
    with pytest.raises(ValueError):
        cosim.code_of([])


def test_rtl_defaults_follow_the_oscillator_cell():
    logic = (ROOT / "rtl" / "doorail_logic.sv").read_text()
    step = int(re.search(r"BAND_STEP_CODES = (\d+)", logic).group(1))
    base = int(re.search(r"BASE_CODES = (\d+)", logic).group(1))
    assert step == spice.BAND_STEP_CODES
    cell = (ROOT / "circuits" / "dco.sp").read_text()
    base_units = int(re.search(r"^XBASE .* m=(\d+)", cell, re.M).group(1))
    row_units = int(re.search(r"^XROW0 .* m=(\d+)", cell, re.M).group(1))
    assert base == base_units * spice.BAND_STEP_CODES // row_units
    replica = int(re.search(r"REPLICA_BITS = (\d+)", logic).group(1))
    assert replica == len(re.findall(r"^XRF\d+ VRDDI REPB\d+ ", cell, re.M))


def test_vector_order_holds_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is required"
    library = cosim.build(tmp_path / "build")

    # Write N, an entry with unequal bits, and start with a long ACSC reset so the codes hold still
    first = 10e-9 + 4 * T_REF
    writes = (cosim.request(12) + cosim.preload(12, 5, 0x5C3 << 8 | 0x81) + cosim.start_times(1, 0)
              + cosim.acsc_reset(200) + cosim.control() + cosim.request(3))
    accesses = cosim.schedule(writes, first, T_REF)
    accesses.append((accesses[-1][0] + T_REF, cosim.REGISTERS["PRELOAD_CODE"], None))
    stop = accesses[-1][0] + 30 * T_REF
    outputs = [f"{bit}_O" for bit in cosim.OUTPUTS]
    deck = "\n".join([
        "* d_cosim vector order",
        "Vref REF_A 0 pulse(0 1.2 10n 50p 50p 15.575n 31.25n)",
        "Vrst RST_N_A 0 pwl(0 0 20n 0 20.05n 1.2)",
        "Vbb BB_A 0 0",
        "Vdiv DIV_A 0 0",
        "ain [REF_A RST_N_A BB_A DIV_A] [REF RST_N BB DIV] bridge_in",
        ".model bridge_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)",
        cosim.register_sources(accesses, T_REF, 1.2),
        cosim.instance(library),
        cosim._wrap(["aout", "[" + " ".join(cosim.OUTPUTS) + "]", "[" + " ".join(outputs) + "]",
                     "bridge_out"]),
        ".model bridge_out dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)",
        f".tran 100p {stop:.4g}",
        ".control", "set num_threads=1", "run", "set wr_vecnames",
        "wrdata out.txt " + " ".join(f"v({net})" for net in outputs),
        ".endc", ".end", ""])
    (tmp_path / "order.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "order.sp"], cwd=tmp_path, check=True, capture_output=True,
                   stdin=subprocess.DEVNULL)

    levels = np.loadtxt(tmp_path / "out.txt", skiprows=1)[-1][1::2]
    bits = dict(zip(cosim.OUTPUTS, (int(round(level)) for level in levels)))

    def vector(prefix, width):
        return [bits[f"{prefix}{k}"] for k in range(width - 1, -1, -1)]

    assert cosim.code_of(vector("RDATA", 16), active_low=False) == 0x55C3
    assert cosim.band_of(vector("BANDB", 15)) == 5
    assert cosim.code_of(vector("FINEB", 12)) == 0x5C3
    assert cosim.code_of([bits[f"REPB{k}"] for k in range(11, 7, -1)]) == 0x5
    assert cosim.code_of(vector("IPB", 6)) == ip_defaults()[12]
    assert cosim.code_of(vector("DIVP", 3), active_low=False) == 4
    expected = {"RSTB": 0, "ACSC_RST": 1, "ACSC_EN": 1, "DCC_EN": 1, "CLK_EN": 1, "BIAS_EN": 1,
                "LOCK": 0, "CAL_FAIL": 0, "REFUSED": 1}
    assert {name: bits[name] for name in expected} == expected
