# Loop: lock error after the P-path defaults were lowered

## Failure
With ip(N) at 9 to 26 the loop bench at tt read 147 ps (row at most 200 ps), but the model
bench put the N = 8 bandwidth at 4.2 to 5.3 MHz over the corners (row 1 to 3 MHz). With the
defaults lowered to 3 to 12, the bandwidth rows hold (1.76 and 1.54 MHz at tt, 2.10 and 1.90 MHz
at ff, model bench), but the loop bench at tt reads 340 ps at N = 8 and 207 ps at N = 15. The
N = 8 settling run on the fitted model has not settled by its 40th cycle, and the ten whole-IP
cycles at N = 15 end with a mean error of 515 ps.

## Cause
The codes that the bench's characterisation finds leave a small frequency error. The P-path holds
that error with a standing phase error inversely proportional to its gain, so lowering ip by two
to three times raises it by as much, while the integral path in the hop gear (1 LSB a cycle) takes
over the frequency error within the relock time (2 µs) and not within the bench's 40 cycles.

## Fix
Not yet made. The code search of the characterisation can be made finer, so the preset starts
closer in frequency, or the P-path unit halved so the low codes are less coarse and g can sit
nearer 0.4. The rows lock_tt and lock stand in the pending list with the figure.
