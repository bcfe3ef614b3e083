# Logic bench: the tracking cases ended before the band step could be judged

The first tracking runs stopped 3.5 us after the end of their supply ramp, which was meant to
leave the 2 us of the tracking budget and some margin after the band step. The band step came 2.5
us into a ramp of 0.57 us at N = 15 and 2.6 us into one of 1.67 us at N = 8, so each run ended
1.5 to 2.6 us after it (model, logic bench runs track_n8, track_n15 and track_long_step on the tt
card). The ramp moves the code 60 codes, 20 past the threshold, at 2 mV/us. At N = 15 a code is
0.003 % of f, so 60 codes are 0.18 %, which the P-path alone holds with about 190 ps of phase
error at g = 0.3. BB stays one-sided and the integral path only follows once its gear has climbed,
so the code crosses the threshold well after the supply has stopped.

Fix: the tracking runs go on 8 us after the ramp, and the check fails a run that ends less than
2 us and 20 REF cycles after the band step instead of judging it on a shorter stretch.
