# PFD bench: time step too small at coincident edges

The first detector bench started REF's and DIV's pulse sources at the same time for the zero-offset calibration. ngspice stopped with "timestep too small" at 34.25 ns, the second coincident edge, after seven minutes on one core. The two sources' breakpoints differed only by rounding, about 1e-24 s, and the step control could not pass between them. The fix starts DIV's source 1 ps later in the calibration and in the RSTB run and subtracts that picosecond from the measured skew; no offset in the sweep then puts two edges within a picosecond. The same bench also lost its control-block vectors between analyses, because each `tran` makes a new current plot, so the skew is now carried in a string variable.
