# Oscillator bench: windows sized from an extrapolated prediction

The osc bench sizes each setting's settle time and window from the characterisation. In the
first run at ss the characterisation's lowest VDDI level was 0.46 V, and band 0 at fine 0 was
predicted at 43 MHz by extrapolation; it ran at 27 MHz with VDDI at 0.335 V, so its window of
three predicted periods held two edges and the bench stopped.

Fix: the osc bench characterises the ring from 0.385 V (the lowest level at which the ring runs
fast enough at ff, -40 C, to give two periods in about 80 ns) to 0.86 V, and every window
measures the zero crossings of all four differential outputs both ways, so two periods of the
predicted frequency suffice. Below 0.385 V the prediction is still an extrapolation, used only
to size the windows.
