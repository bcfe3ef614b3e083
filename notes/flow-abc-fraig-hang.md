# Flow: synthesis did not finish in Yosys's generic ABC pass

The first run of the stock flow on the logic of b8781b9 sat in `yosys-abc` for 17 CPU-minutes
without finishing. The pass was the generic mapping that `synth -run fine:` makes before the
flow's own ABC pass with the kit's Liberty. Run alone on the same input (29,091 AND nodes, no
latches), its script made no progress in `&fraig -x` within five minutes. The netlist holds the
code table's two multipliers (the drift scaled by the band ratio, and the ratio from the
conductance table), the likeliest cause, although this was not isolated.

Cause: Yosys's generic ABC pass fraigs the whole flattened netlist. Fix: SWAP_ARITH_OPERATORS =
1, which keeps the arithmetic as wrapped operators and maps the netlist through ABC's AIG script
(abc9), which has no fraig step. It needs OPENROAD_HIERARCHICAL = 1, as the kit's example design
in the stock flow sets, and OpenROAD warns at every step that its hierarchical mode is still in
development. Synthesis now takes about 2.2 CPU-minutes.
