# Model: ip(N) defaults on the extracted cell

With the drawn cell in the loop the ring needs a higher VDDI for the same frequency and the DCR
is stronger (unit W 0.25 um), so K_vdd·R_eff fell and the old defaults (3 to 12) gave g of 0.27
and 0.21 at N = 8 and 15 at tt; the N = 15 bandwidth read 0.94 MHz against 1 MHz and its
peaking 1.18 dB (model bench, tt card fitted on the extracted cell).

The defaults are now 4, 5, 7, 9, 12, 16, 21 and 28 for N = 8 to 15. On the cards fitted on the
extracted cell they read g of 0.31 and 0.37 at tt, 0.27 and 0.25 at ss and 0.37 and 0.48 at ff
(N = 8 and 15), with bandwidths of 1.43 and 1.95, 1.14 and 1.30, 1.88 and 2.68 MHz and peaking
of at most 1.63 dB (ss, N = 15).

At ss and N = 15 the loop still never declares LOCK in the model bench's 9 us settling run: at
VDDI 0.786 V the UP source has 0.35 V of headroom, and at ip = 28 its current is 10 % under DN's
(1231 against 1372 uA on the ss card), so the P-path's mean current holds VDDI off by what 64
fine codes correct, and the loop hunts with 119 ps of dither around it.

A set chosen for g nearest 0.32 by ratio at every corner, 4, 5, 6, 7, 9, 11, 14 and 19, was
tried and not kept. Its boost, measured at ip = 19, gave less gain than the first card's
interpolation: g at N = 15 read 0.28 at tt and 0.21 at ss, the ss peaking at N = 15 rose to
3.08 dB against 2 dB, and the ss loop at N = 15 still did not lock. The P-path gain saturates
above about ip = 16, because the switch-on boost does not grow with the code. A wider UP source
(half the overdrive at the same current) is the next step for the ss headroom.

The logic's base row, BASE_CODES, follows the cell's new base of 240 units (3840 codes), which the
entry mover's band conductances need.
