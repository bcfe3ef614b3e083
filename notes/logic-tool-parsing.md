# Logic sources: constructs that one of the three tools rejected

Icarus 13 refused `state <= entry_valid ? LOAD : PARK;` on an enum state with "requires an explicit
cast", and reported a constant part-select of a sum inside `always_comb` as not fully supported.
Verilator 5.046 read a comment that began with the word Verilator as a pragma and stopped with
BADVLTPRAGMA. The enum assignment is now an if/else, the saturating step is a continuous
assignment, and no comment begins with the tool's name. The sources now compile in Icarus
(`-g2012`), lint clean in Verilator without -Wall, and synthesise in Yosys through read_slang.
