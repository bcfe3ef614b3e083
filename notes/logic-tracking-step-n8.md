# Logic: a tracking step at N = 8 leaves an 8 ns phase error with LOCK high

In the tracking case at N = 8 the supply falls at 2 mV/us until the code of band 0 crosses its
upper threshold. The band steps 0 -> 1 on one REF edge and the accumulator takes its 3200-code
move on the next, so for one cycle the ring runs a whole band fast: 24.6 % above N f_ref over that
REF period, against 10.0 % slow for the 5 -> 4 step at N = 15. The phase error reaches 8.2 ns and
is back inside 200 ps only 5.5 us after the step, with LOCK high throughout (model, logic bench
run track_n8 on the tt card, logic of c8d45c4). At N = 15 the same case reads 2.8 ns, back inside
200 ps after 0.35 us, and passes. With the band step written a sixteenth of a band long, the
N = 15 step lands 200 codes off and the phase error is back inside 200 ps only after 3.4 us
(run track_long_step).

Cause: the band and the accumulator change one REF cycle apart, and a band of band 0 is a much
larger share of f than one of band 5. Fix: the logic changes both on the same REF edge. Until it
does, the cases tracking_step_n8 and tracking_step_sixteenth_off fail.
