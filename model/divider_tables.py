"""Write the XSPICE divider model's next-state tables into model/divider_logic.sp."""

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent


def tables():
    """Return the four next-count tables and the terminal-count table, N = 8 + P."""
    # d_lut takes its first listed input as the index's least significant bit: [c0 c1 c2 c3 p0 p1 p2]
    bits = [[], [], [], []]
    terminal = []
    for index in range(128):
        count = index & 15
        p = index >> 4
        last = count == 7 + p
        following = 0 if last else (count + 1) & 15
        for k in range(4):
            bits[k].append(str((following >> k) & 1))
        terminal.append("1" if last else "0")
    return ["".join(column) for column in bits], "".join(terminal)


def subcircuit():
    """Return the divider subcircuit text."""
    bits, terminal = tables()
    lines = [
        "* Divider model, N = 8 + P",
        ".subckt divider_logic CLK P2 P1 P0 RSTB DIV",
        "",
        "* count 0 to N-1 on each CLK rise",
        "ahold RSTB clear divider_inverter",
    ]
    for k in range(4):
        lines.append(f"acount{k} following{k} CLK NULL clear count{k} NULL divider_flop")
    lines.append("")
    lines.append("* next count and terminal count, tables written by model/divider_tables.py")
    for k in range(4):
        lines.append(f"anext{k} [count0 count1 count2 count3 P0 P1 P2] following{k} divider_next{k}")
        lines.append(f".model divider_next{k} d_lut(table_values=\"{bits[k]}\" rise_delay=10p fall_delay=10p input_load=0)")
    lines.append(f"aterminal [count0 count1 count2 count3 P0 P1 P2] last divider_terminal")
    lines.append(f".model divider_terminal d_lut(table_values=\"{terminal}\" rise_delay=10p fall_delay=10p input_load=0)")
    lines += [
        "",
        "* retime the terminal count so DIV rises one flop delay after CLK",
        "aoutput last CLK NULL clear DIV NULL divider_flop",
        "",
        ".model divider_flop d_dff(clk_delay=1p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0",
        "+ data_load=0 clk_load=0 set_load=0 reset_load=0)",
        ".model divider_inverter d_inverter(rise_delay=10p fall_delay=10p input_load=0)",
        ".ends divider_logic",
        "",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    path = HERE / "divider_logic.sp"
    path.write_text(subcircuit())
    print("wrote", path, file=sys.stderr)
