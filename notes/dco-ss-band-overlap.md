# Oscillator: band 1 to 2 overlap at ss below the row

The first whole osc run at ss with the final bench (signoff sim, schematic) read overlap_pct 14.1 %
against the row's 15 %, between band 1 (68.8 to 94.9 MHz) and band 2 (91.2 to 121.8 MHz). Every
other pair at ss read 17.0 % or more. Band 1 is the last band of fine tier 0 and band 2 the first
of tier 1; at ss the low bands run with VDDI near threshold, where frequency rises faster with
conductance and the band step grows against tier 0's fine span.
Fix: tier 0's resistors are 6 % shorter, which widens bands 0 and 1 only and leaves fine code 0,
and with it the slowest code, as it was. The next osc run at ss read 22.5 % (band 0 to 1) and
19.2 % (band 1 to 2); the least overlap at ss is now 18.1 %, between bands 2 and 3. The
presets of the loop (bands 3 and 9) and the psr code (band 9) do not use tier 0.
Both runs show the MSB carry of band 2 at ss stepping down by 0.39 and 0.40 % of f (fine 511 to 512):
in tier 1 the four lowest bits, made by longer resistors, add up to more than one upper-bit cell
when VDDI is near threshold. Band 2 is near 100 MHz at ss and no N uses it there; the carries of
the bands in use at ss (8 and 14) read 0.040 % and 0.045 %. It stands in the pending list
(fine_carry_ss) for the resizing of the fine tiers that the supply-drift case also needs.
