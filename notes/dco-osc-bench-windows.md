# Oscillator bench windows and sampling

The first osc bench runs failed twice before any figure came out.
At tt the waveform file was refused because ngspice writes the same time point twice at a PWL corner of the code sources, and the reader requires a strictly rising time axis; the bench now resamples the saved vectors on a uniform 5 ps grid with `linearize` before `wrdata`.
At ss the lowest band runs near 90 MHz, so a 30 ns count window held only three rising edges and the bench stopped; the four lowest bands now get a 45 ns window and a window needs at least three edges (two whole cycles).
A full run takes about 20 minutes a corner on two ngspice processes, most of it in the 48 band and fine settings of the two decks.
