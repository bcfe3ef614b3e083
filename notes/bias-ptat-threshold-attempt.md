# Bias: a PTAT and threshold sum, tried and not kept

The constant-gm bias leaves the P-path's current a unit and the corrector outside their rows at
the crossings (`notes/crossings-bias-current-spread.md`). A new bias was drawn as a schematic and
run at every corner, and it is not in the design.

## The block tried

A PTAT core (two NMOS near weak inversion, 8 to 1, over a 15 kΩ rppd) and a threshold loop
(a minimum-width NMOS whose gate-source voltage a follower holds across a 24.6 kΩ rppd) are
summed into one output diode, a quarter PTAT and three quarters threshold current at tt. The
threshold part lifts ss above ff about as much as bcs resistors lift ff_hot above ss, and the
PTAT part lifts 125 °C above −40 °C. IB_PP and IB_DCC stand 7 % above IB_ACSC, because the
P-path's current a unit must clear 30 µA at ss. A wide switch in the follower's drain keeps
0.11 V across it at ss_cold.

## What it gave (schematic bias, extracted oscillator cell)

- Pump bench: the current a unit lies inside 30 to 50 µA at tt, ss, ff and at all four crossings
  (30.62 µA least at ss, 48.78 µA most at ss_bcs).
- Duty bench: 49.60 to 52.13 % with every settling row met at tt, ss, ff and the four crossings,
  and 49.34 to 50.81 % in the ten tt mismatch samples.
- Psr and osc benches met at tt, ss and ff (supply rejection 23.14 / 12.87 / 29.32 dB, 17.83 dB
  least in the samples).
- Model bench: the N = 15 bandwidth at ff reads 3.043 MHz against at most 3, because the P-path
  current at ff rose from 35.6–41.0 to 39.8–47.2 µA, and g at N = 15 with it.

A second try lowered the default ip(15) from 28 to 26. The ff bandwidth then reads 2.827 MHz,
but LOCK after a hop at ff takes 2.062 µs (row at most 2), the phase-step overshoot at ss reads
98 LSB (11 with ip(15) = 28), and the N = 15 bandwidth at ss falls to 1.058 MHz.

## Outcome

Neither try is kept. The bias moves g at N = 15 by 15 % at ff, and the lock figures at the band
ends follow g more steeply than the bandwidth does. A bias that holds the current a unit at the
crossings and the N = 15 gain at ff needs its P-path copy trimmed apart from the corrector's, with
the model and loop benches at every corner after each step, about 180 CPU-minutes a try.
