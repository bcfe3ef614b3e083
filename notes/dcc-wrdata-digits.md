# Duty bench: wrdata time column too coarse

A 3 us closed-loop scratch run at 256 MHz (tt, schematic) wrote two successive time points that printed alike with ngspice's default 9 digits, and read_wrdata refused the file as not increasing.
With steps of tens of picoseconds after 1 us, 9 significant digits no longer separate neighbouring points.
The deck sets `numdgt=12` before wrdata.
