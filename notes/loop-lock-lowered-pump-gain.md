# Loop: lock error after the P-path defaults were lowered

## Failure
With ip(N) at 9 to 26 the loop bench at tt read 147 ps (row at most 200 ps), but the model
bench put the N = 8 bandwidth at 4.2 to 5.3 MHz over the corners (row 1 to 3 MHz). With the
defaults lowered to 3 to 12, the bandwidth rows hold (1.76 and 1.54 MHz at tt, 2.10 and 1.90 MHz
at ff, model bench), but the loop bench read 340.4, 307.8 and 341.8 ps at tt, ss and ff. At tt
the N = 8 settling run on the fitted model had not settled by its 40th cycle.

## Cause
The settling run started the model from the code that the transistor characterisation found
for N × 32 MHz. The fitted card puts that code 0.24 % fast at N = 8 and 0.20 % slow at N = 15
(fit_f_err_n8_pct and fit_f_err_n15_pct at tt), so the model began with a frequency error of
about 75 ps a reference cycle. The P-path held it with a standing phase error of about
75 ps / g, and the hop gear needed about 80 cycles to take it over. The transistors themselves
had no such error: in the fit's own pulse decks the found codes run 0.045 % slow at N = 15 and
0.003 % fast at N = 8, and both whole-IP runs correct the 1 ns step at the rate that g gives.

A first attempt lowered the error by keeping the higher defaults (147 ps at tt), which broke the
bandwidth rows.

## Fix
The settling run now starts the model from the model's own fine code for N × 32 MHz in the band
the transistors use (`card.fine_for`), so each run starts in lock at its own oscillator's code,
as an entry from the table does. The fit's frequency error stays judged by the model's agreement
with the transistors. With this preset the lock error reads 100.4 ps at tt (30.4 ps at N = 15),
76.1 ps at ss and 61.8 ps at ff, and the model's agreement 8.7 to 11.0 % (loop bench, clean-clone
`.ci/run` of 0b22758).
