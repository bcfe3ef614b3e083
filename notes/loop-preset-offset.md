# Loop: preset code from the open oscillator was 4.5 % fast

The first closed loop at tt (schematic, N = 15) started from band 9, fine 139, the code that gave 480 MHz in the osc bench, and the phase error ran to -3.5 ns and stayed there.
In the whole IP the ring ran at 502 MHz at that code: the osc bench held VCTRL at a fixed level, while the ACSC sets its own, and the supply-noise sinks draw a different current there.
With the integral path at 1/64 LSB a cycle, the P-path alone held the frequency, which needs a steady phase error of about the offset times the reference period over g.
The presets are now taken from open-loop runs of the whole top level at tt (band 9, fine 231 for 480 MHz; band 3, fine 480 for 256 MHz), and the osc bench now runs the ACSC bypassed so that VCTRL sits at its own level.
The same mechanism is the second review case (S2): a stored code a few % off needs a large K_I after the hop, which the next step of the logic adds.
