# Budget: noise parts with spaces in their names

The first noise decks wrote their spectral densities with `wrdata`. The kit's resistors (rhigh and
rppd in the ACSC and the replica shunt) name the parts of their noise with spaces, such as
`body 1/f noise`, and `wrdata` writes the names unquoted, so the header of every file that held
such a resistor split into more columns than the data had. PSP also lists its flicker part twice
under one name. The fix is to write each run's noise plot as a binary raw file, whose header gives
one variable a line with tab-separated fields, and to add the repeated parts as powers. The
reader checks that the devices' powers add up to the output's total, so a run that lost a column
fails.
