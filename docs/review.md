# Design review table

Each finding of the design review of the plan is listed with the test or run that shows it and
its result at the present state of the design. Figures are schematic unless marked model.

| finding | what it asked for | test or run | result now |
|---|---|---|---|
| R1 P-path gain and per-N code | g = K_vdd·R_eff·I_p/(N·f_ref); a per-N register ip(N), set from the measured gain | osc bench gain runs at tt give K_vdd·R_eff = 1.76e11 Hz/A at N = 8 and 1.15e11 Hz/A at N = 15; the logic's ip(N) defaults (9 at N = 8 to 26 at N = 15) are set from them for g = 0.3; the model prints g at N = 8 and 15 | defaults set from measurement; g at all eight N and the bandwidth rows wait for the model bench (pending) |
| R2 fine step in the low bands | fine LSB ≤ 0.08 % of f in every band and corner; top band's fine span ≥ step/0.85 | osc bench prints lsb_pct, overlap_pct and each band's span | overlap 20.2 % at tt, 18.1 % at ss (after fine tier 0 was widened from 14.1 %) and 20.7 % at ff; the worst fine step is 0.031 % at tt and 0.017 % at ff (clean-clone `.ci/run`), but at ss the MSB carry of band 2, a band no N uses there, steps down by 0.40 % (missed; listed as fine_carry_ss) |
| R3 band search that cannot end | band step toward the rail at most twice, then CAL_FAIL | logic bench cases at band edges; model cold start | not built yet (pending: sequencer) |
| R4 LOCK as a coin toss | count windows on REF's falling edge; exact count over four windows and the accumulator within 2 LSB | logic bench cases; model cold start | not built yet (pending: lock_detector) |
| R5 zero-phase hop restart | divider and PFD held together and released on a REF edge | divider bench: first DIV edge exactly N clock edges after the capturing edge at tt, ss, ff; loop bench: the first DIV edge pairs with the next REF edge after release | met in the divider bench and the transistor loop |
| R6 ACSC reset residual | C_H = C_L ≈ 5 pF, reset ≥ 0.3 µs or precharge | the logic holds acsc_rst for 12 REF cycles (0.375 µs) at each band change; RST also precharges C_H | built; the dco + acsc hop run that measures the residual is not run yet |
| R7 code formats and polarity | thermometer BANDB, active-low FINEB and IPB, active-low RSTB; BB = 1 speeds the ring | the transistor loop at tt (row lock_tt) | met: the loop settles from a 1.20 ns and a 1.76 ns first error to 130.2 ps (N = 8) and 49.6 ps (N = 15), schematic, the clean-clone `.ci/run` |
| R8 CI time | transients from preset operating points; long sweeps as make targets; CI prints its wall time | `.ci/run` prints its wall time | missed: the last clean-clone run took 5729 s (95 minutes) on 8 cores against the 30-minute aim (listed as ci_time) |
