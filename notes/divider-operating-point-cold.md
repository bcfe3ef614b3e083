# Divider bench: no operating point at ss and -40 °C

A scratch copy of the level shifter and divider bench at the slow and cold crossing (mos_ss, res_wcs, cap_wcs, 1.14 V, -40 °C, 190 MHz, VDDI 0.55 V, schematic) stopped at the start of the N = 8 run: gmin and source stepping both failed and the transient reported "timestep too small" on its first point. The N = 15 run of the same deck converged, as did every run at the signoff corners (tt, ss at 125 °C, ff at -40 °C). Removing any one of several unrelated loads (the corrector capacitor, the detector flip-flop, the level shifter) also let it converge, so the cause is a marginal Newton solution, not a circuit fault: at slow and cold the off devices leak almost nothing, and the stacked nodes of the TSPC cells and the flip-flops are left nearly floating. More iterations (itl1=1000) and more gmin steps did not help. The fix is `.option rshunt=1e15` in the bench, a leak of about 1 fA a volt on every node, far below the leakage of the dynamic nodes at ss and 125 °C. With it the same crossing run divides by 8 and 15 with a release latency of 8 and 15 edges (delay 0.43 ns) and a clock duty of 52.7 %.
