# Fine array kicks VDDI at the MSB carry

In the osc bench (schematic), stepping the fine code from 511 to 512 makes the ring run fast for a few cycles: 0.73 % at the first cycle in band 0 at tt, 1.7 % in band 0 at ss, decaying with the VDDI time constant (about 3 ns at tt, 10 ns at ss in band 0).
The first fine array used a long-L switch and a long-L tier enable in every cell and kicked as much, so the switch gates are not the cause.
The cause is the channel charge of the long low-bit PMOS resistors (bits 0 to 3 are up to 34 µm long at 0.15 µm width, far more gate area than their binary weight), which empties into VDDI when their cells turn off at the carry.
The cells now have a short switch at VDD and the long resistor at VDDI, which keeps the FINEB gate charge small; the resistor charge remains, about 18 ps of phase at a 511-to-512 carry in band 0 at tt, the size of one P-path pulse.
With a 15 ns settle the bench read the carry tail as a 4.5 LSB step (0.104 % of f in band 0 at ss), so it now waits 100 ns after the carry before its window and reports the static step.
