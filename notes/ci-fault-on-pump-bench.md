# CI cost: the planted P-path fault reran the model bench

The planted fault `bias_pump_sink` copies the bias block's P-path sink four times. It was aimed at
the row bandwidth_n8_tt, so every `.ci/run` reran the whole model bench at tt on the patched copy
for it: 19.4 CPU-minutes in the clean-clone run of 77968e2, the largest of the four faults (713 s
of faults in all).

Cause: the fault was aimed at the loop's bandwidth, the row that shows its effect last, rather
than at the bench that reads the broken current.

Fix: the fault is aimed at the row pump_unit_high. A fault reruns its row at every corner, and
the pump bench takes about 0.25 CPU-minutes a corner (0.7 at tt, ss and ff in the run of
77968e2). On a scratch copy of 6cdc7ba with the patch applied the pump bench reads 103 µA at tt
and 67.5 µA at ss against at most 50 µA (schematic bias, extracted cell), so the fault is caught at
every corner it was run at. The row bandwidth_n8_tt stays, as the typical figure of the datasheet.
No figure of the design moves.
