# Oscillator bench: the bypassed ACSC moved f by 3 to 4 % in the lower deck

In the first osc run at ss (schematic) the deck of bands 0 to 6 read 2 to 4.6 % above the
characterisation's prediction in every setting, while the deck of bands 7 to 15 read 0.04 to
0.36 % above it. The measured VDDI was about 5 mV above the predicted one, with the ring's own
curve of f against VDDI unchanged.

Cause: with EN = 0 the EA inputs are shorted and VCTRL is held at its quiescent level only
through R_H (200 kOhm with C_H, 1 us). The lower deck starts in band 0, where VRDDI sits at 0.59 V
at ss, and VRDDI then rises to about 1.1 V in the next bands; that common-mode move reaches VCTRL
through the amplifier's output and C_H, so the VIC current was off for microseconds.

Fix: the osc decks and the characterisation hold the ACSC in reset as well as bypassed
(RST high), which shorts VCTRL to its quiescent level.
