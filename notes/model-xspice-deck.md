# Loop model: XSPICE flop delay and transient parameters

The divider and phase detector models first set `clk_delay=0` on d_dff, to leave all of a flop's
delay in `rise_delay` and `fall_delay`. ngspice 45 rejected the value with "below limit 1e-12",
and how it then filled the parameter was not checked. Every flop now has `clk_delay=1p` with
20 ps output delays, and every gate and bridge has its delay set. The first deck also ran `tran`
inside `.control` with `{stop}` and `{max_step}`, which ngspice does not substitute there
("TSTOP is invalid"). The analysis is now a `.tran` card, and `.control` only loads the OSDI
file, runs and writes the data.
