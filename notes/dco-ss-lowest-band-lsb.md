# Oscillator cell: fine step too coarse in the lowest band at ss

The osc bench at ss (schematic, run /tmp/work_cell/osc_ss) read lsb_pct = 0.214 against the
0.08 % limit. Band 0 ran at 26 to 115 MHz with VDDI at 0.33 V. The first 16 fine codes moved f
by 0.080 % a code on average, the carry from fine 15 to 16 read 0.102 %, and the MSB carry read
0.214 % because f was still drifting by 1.4 % across its three windows.

The cause of the coarse step is the supply-noise sink. VIC drew about 0.35 mA of the base row's
0.4 mA at ss, so the ring ran on the remaining fifth, and a fine step changed the ring's current
about five times as much, in relative terms, as the DCR's conductance. The ACSC's VQ diode is now
twice as wide, which halves the quiescent current of VIC and R-VIC at every corner. The base row
shrinks from 344 to 296 units (and the replica's base from 43 to 37), which keeps the slowest
code at ff below 243.2 MHz. In the characterisation at ss this puts band 0 at fine 0 near 66 MHz
with a local step of 0.034 %.

The drift came from VCTRL. The bench holds the ACSC in reset, where VCTRL is tied to the VQ diode
through a switch and C_H couples the error amplifier's output to it. The fine step from 16 to
2048 moves VRDDI by about 95 mV over 100 ns, VCTRL moved by 2.5 mV and recovered through the
0.5 um switch with a time constant near 100 ns, and in the lowest band at ss every millivolt of
VCTRL moved f by about 0.5 %.

With both changes the next run at ss (/tmp/work_cell/osc3_ss) read 65.5 MHz at fine 0 of band 0
and a carry from fine 15 to 16 of 0.032 %, and the MSB carries of bands 7 and 15 read 0.004 %.
The MSB carry of band 0 still read 0.211 %. The reset switches are now four times wider (2 um),
which cut VCTRL's move to 1.4 mV, but VCTRL still recovers in about 80 ns, too slowly for the
165 ns settle and its 2e-5 tolerance. That figure is a settling error of the bench. The bracket
of the lowest band's MSB carry now waits at least 450 ns. At tt with that wait
(/tmp/work_cell/osc3_tt) lsb_pct read 0.030 %. At ss with it (/tmp/work_cell/osc4_ss) the two
windows at fine 2048 agree within 0.03 %, so the drift is gone, and the MSB carry of band 0 reads
0.127 % of f, a static step of about seven mean LSBs. lsb_pct at ss stands unmet at 0.127 %.
Its cause is not yet known. The candidates are the ratio of the four long low bits to the unit
cell at 125 C and the replica's two-unit change at the carry, which moves VRDDI and with it the
held VCTRL a little.
