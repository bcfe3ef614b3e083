Design review
=============

The plan was reviewed four times by reviewers who had no part in it: once before any design
work (R1 to R8), once on the first transistor loop (R9 to R13 and R19), once on the amended
plan (R14 to R18, with the cases S1 to S3 worked by hand), and once on the calibrating loop and
its model (R20 to R25), with a reviewer's findings on the plan as amended by them (R26 to
R30). Each finding below gives its failing
case, its severity, the fix or the reason for none, the test or run that covers it, and its
result at the clean-clone ``.ci/run`` of commit aeab557, with the drawn oscillator cell in every
bench and its extraction sorted so that every build simulates the same netlist, where the row says so (R1, R2, R10, R20 to R22, R24, R25 and R27 to R30). The other rows
give their result at the clean-clone ``.ci/run`` of commit 0336309, with the schematic cell. Figures are schematic unless marked model. C1 is the
project's own finding from the jitter transfer runs at the crossings. A finding
still open stands in ``signoff/pending`` under the name given here.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 22 19 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result now
   * - R1
     - g set to 0.3 at N = 15, then N = 8 with the code scaled by 8/15: K_vdd·R_eff is 1.6 to 4
       times higher at 256 MHz, so g(8) reaches 0.5 to 1.2 and the loop peaks.
     - High
     - g = K_vdd·R_eff·I_p/(N·f_ref); ip(N) is a 6-bit register for each N, set from the measured
       gain of N's band.
     - pgain script and model bench (g at all eight N); rows bandwidth and peaking at N = 8 and 15
       at every corner; pump bench (rows pump_unit_low and pump_unit_high, the current a unit of
       ip within 25 % of the design's 40 µA).
     - Met at every corner: with ip(N) at 5 to 30 from the cards fitted on the extracted cell the N = 8 and N = 15
       bandwidths read 1.98 and 2.28 MHz at tt, 1.72 and 1.33 MHz at ss, 2.15 and 2.68 MHz at ff
       (model bench, the run of aa35ab1), peaking at most 0.16 dB; g at all eight N is
       printed. The current a unit of ip stays within 32.9 to 47.2 µA, UP and DN, over the loop's
       VDDI at every corner (pump bench, extracted cell). On transistors see C1.
   * - R2
     - ff, N = 8, lowest band: an 8-bit fine array that spans the top band's step gives one LSB of
       0.25 to 0.7 % of f, which holds 210 to 700 ps of dither.
     - High
     - One 12-bit fine array for every band, with equal band rows, so the LSB stays at or below
       0.08 % of f in every band.
     - osc bench prints lsb_pct over every band and carry (row fine_lsb).
     - Met at every corner: the worst fine step is 0.022 / 0.029 / 0.019 % of f at tt / ss / ff
       (osc bench, extracted, the run of aeab557). The step of 0.127 % (schematic) and 0.086 %
       (extracted) at band 0's MSB carry at ss was the replica's copy switching at the carry; with
       the held copy of R21 the osc bench holds it across each carry, as the logic does.
   * - R3
     - ss, cold start at N = 15 with 480 MHz in the upper part of band 14: the search ends on a
       band that cannot reach the target and restarts the same search for ever.
     - High
     - On a rail the band steps one toward it and reacquires, at most twice, then CAL_FAIL; the
       same search never runs again.
     - logic bench cases with targets in the upper and lower part of a band at both ends of the
       range; model cold start at every corner.
     - Met in the logic bench (model): targets in the upper and lower part of a band at N = 8 and
       15 lock after 14.1 to 22.3 µs, and both references outside every band set CAL_FAIL with the
       sequencer parked; model cold start 18.2 to 20.2 µs (model bench).
   * - R4
     - Steady lock at any N: the count window is sampled on the REF edge that DIV's locked edge
       meets, so windows read 31, 32 or 33 and LOCK is a coin toss.
     - High
     - Count windows open and close on REF's falling edge; LOCK on an exact count over four windows
       with the accumulator within 2 LSB.
     - logic bench case with the ideal fine position at a code boundary; model cold start.
     - Met: the case with the ideal fine position between two codes locks with the code on 1094 and
       1095 (logic bench, model).
   * - R5
     - Hop 8 to 15: while the divider is held, REF sets UP with nothing to reset it, so the ring
       runs 30 % fast and the first DIV edge reads as a 24 ns lag.
     - High
     - Divider and PFD held in reset together and released on a REF edge, so the first DIV edge
       pairs with the next REF edge; LOCK clears and loss of lock pauses at a hop.
     - divider bench; model relock both ways with the frequency overshoot; logic bench hop cases.
     - Met: the model relocks in 0.69 to 0.94 µs both ways with the frequency overshoot printed
       (model bench, the clean-clone ``.ci/run``); the table hops read at most 67 ps 2 µs after
       each hop (row relock_table, table bench, model).
   * - R6
     - Hop 15 to 8 with a band change: a 4-cycle ACSC reset leaves 6 to 12 % of the replica step on
       C_H, which holds 1 to 3 MHz of error for microseconds.
     - High
     - C_H = C_L near 5 pF, acsc_rst held 12 REF cycles (0.375 µs) and precharging C_H; the model
       carries the residual.
     - dco and ACSC hop run in the model bench (residual fitted per siemens of copied conductance);
       model relock rows.
     - Met: after the release the dco and ACSC hop run leaves VDDI 0.036 mV and 0.028 mV off, 0.016
       and 0.027 % of f, at tt (model bench, schematic); the residual is fitted and carried by the
       model.
   * - R7
     - Top level at any N: four band bits for fifteen thermometer rows, RSTB held in reset, the
       fine code's sign inverted, IPB inverting the N scaling.
     - High
     - Decode and inversion in the logic with one sign convention (BB = 1: REF led, code up, ring
       faster).
     - transistor loop at tt (row lock_tt) and the fine code's sign in the loop bench.
     - Met: the fine code moves the way that shrinks the error at N = 8 and 15 at every corner (row
       integral_sign, loop bench, schematic, the clean-clone ``.ci/run``).
   * - R8
     - The budget put CI near an hour on 8 cores against the 30-minute aim.
     - Medium
     - Transients from preset operating points, long sweeps as make targets, CI prints its wall
       time.
     - ``.ci/run`` prints its wall time, its whole CPU time with every child process counted, and
       each bench's CPU minutes.
     - Open: the clean-clone ``.ci/run`` of aeab557 took 3417 s and 358.0 CPU-minutes on 8 cores,
       against 180 CPU-minutes (ci_time in ``signoff/pending``). See R9 and R17.
   * - R9
     - The first loop's CI took 97 of its 120 minutes (about 750 CPU-minutes) with the transistor
       loop at tt only; the oscillator cell held 414 of the IP's 1,070 transistors.
     - High
     - Oscillator cell redesigned to 109 transistors; duty bench driven from a source; signoff's
       workers set the parallelism; every bench prints its CPU minutes.
     - osc bench prints the cell's transistor count (row cell_transistors); ``.ci/run`` prints each
       bench's CPU minutes, their sum and its wall time.
     - The cell holds 110 transistors (row cell_transistors); the clean-clone ``.ci/run`` took
       3313 s (55 minutes) on 8 cores, against the 30-minute aim (pending as ci_time).
   * - R10
     - At ff the slowest code ran 267.7 MHz (row 256 MHz); at ss the fastest ran 550.7 MHz, which
       the drawn cell's wiring will slow.
     - High
     - Schematic targets of at most 0.95 × 256 MHz at ff and at least 1.10 × 480 MHz at ss, with
       VDDI at most VDD − 0.25 V.
     - osc bench at every corner (rows range_low_margin, range_high_margin, vddi_headroom); once
       drawn, the ring bench on the cell alone (row dco_fmax).
     - Met on the drawn cell: its wiring put 65 to 90 fF on each ring node and took the fastest
       code at ss from 559 to 441 MHz, so the DCR unit went from W 0.15 to 0.25 µm and the base row
       from 296 to 240 units. Extracted, the slowest code at ff runs 216.0 MHz and the fastest at
       ss 560.3 MHz, with VDDI at least 0.297 V below VDD (osc and ring benches, extracted).
   * - R11
     - At 1/64 LSB a cycle the accumulator moves at most 0.5 LSB in the 33 cycles after release, so
       the transistor loop shows nothing of the integral path.
     - Medium
     - The transistor loop releases in the hop gear and prints the fine code's movement and sign.
     - loop bench at tt, ss and ff.
     - Met: in the hop gear of 1/4 LSB that the bench writes, the fine code moves 1 to 2 codes at
       N = 8 and 2 at N = 15 in the ten cycles after the release, the way that shrinks the error, at every corner (loop bench, schematic, the clean-clone ``.ci/run``).
   * - R12
     - Codes held in hand tables for tt only, so the loop cannot run at ss or ff and every circuit
       change makes them stale.
     - High
     - Every bench finds its band and fine codes from its own short characterisation at the corner.
     - ``make loop CORNER=ss`` and ``CORNER=ff``; row lock at every corner.
     - Met: the osc, psr, duty, model and loop benches find their own codes at the corner, and the
       loop bench runs at tt, ss and ff. The psr bench reads every DCR path on one oscillator copy,
       so it finds its code in all ten mismatch samples (16.53 to 39.70 dB, psr bench). The lock
       figure depends on the first error, the 1 ns step plus the restart error: from a first
       error above about 3 ns the first loop's settling run at ff N = 8 read over 200 ps; with the
       gear rule of R20 the worst of six settling runs reads 31.8 ps at ff (model on the ff card).
   * - R13
     - The duty bench simulated the whole oscillator cell and never drove the corrector outside the
       duty the ring gave.
     - Medium
     - The corrector is driven through a real source impedance at 42 % and 58 % input duty at 256
       and 480 MHz into 300 fF.
     - rows duty and duty_mismatch; the loop's duty_pct.
     - Met: duty 49.57 to 51.66 % at tt, ss and ff and 49.37 to 50.73 % in ten mismatch samples
       (duty bench, schematic, the clean-clone ``.ci/run``); the whole IP gives CLK_OUT 49.9 to
       50.4 % (row loop_duty).
   * - R14
     - A hop restarts with up to one output period of phase error; at 4 LSB a cycle the code runs
       20 to 33 LSB away and relock takes 1.0 to 2.9 µs.
     - High
     - Hops and tracking steps start in the lock gear of 1/16 LSB a cycle and climb only after a
       one-sided run (R20); every stored entry follows the locked N's fractional drift.
     - model relock both ways with the restart phase swept over one output period; logic bench
       relock after a supply and temperature move.
     - Met: hops from fresh entries relock in 0.69 to 0.94 µs (model bench), and after a supply and
       temperature move since the entry was stored the phase error is at most 94 ps from 2 µs
       after the hop (logic bench case, model). The gear climbs after a one-sided run of 22 to 26
       cycles, set for each N in the CLIMB register.
   * - R15
     - With 18 to 21 % overlap a band step is 0.79 to 0.82 of the fine span, but thresholds at 1/8
       and 7/8 leave 0.75, so the band toggles for ever.
     - High
     - A step fires only on an outward crossing, and overlap is at least 2·a + 0.1 for the
       threshold a = 1/32.
     - osc bench prints the landing margin (row landing_margin); logic bench case with ±5 mV at 10
       kHz about a band boundary.
     - Met at the corners: the landing margin beyond 2a + 0.1 is 0.050 to 0.054 of the fine span
       (row landing_margin, osc bench, the clean-clone ``.ci/run``). The ±5 mV wobble about a band
       boundary, started 1 µs after LOCK, makes one band step with LOCK held (logic bench, model).
       The osc bench runs no mismatch samples, so the landing margin in mismatch is not measured.
   * - R16
     - A refresh or a hop stores a code still swinging 0.6 to 1.5 % off after a band step.
     - Medium
     - An entry is written only after four lock-gear windows since the last band step with no hop
       between.
     - logic bench case that hops 5 cycles after a tracking step.
     - Met: the case that hops 5 cycles after a tracking step loads back the entry of the band
       before the step (logic bench, model).
   * - R17
     - The bench budgets summed to 250 CPU-minutes against 240 with nothing for builds, tests, the
       flow or the drawn cell's checks.
     - Medium
     - Budgets re-split to about 460 CPU-minutes with every part counted; the 30-minute aim stays a
       pending row with its figure.
     - ``.ci/run`` prints each bench's CPU minutes and their sum.
     - The benches' CPU minutes and their sum are printed by ``.ci/run``: 246.5 CPU-minutes in the
       clean-clone ``.ci/run`` of 0336309; the whole-IP loop deck runs ten cycles on transistors, because a
       full deck costs 30 to 65 CPU-minutes (pending as loop_full_deck).
   * - R18
     - Cold start never resets the ACSC after the search: 36 to 72 mV left on C_H put LOCK 22 to 46
       µs after enable.
     - High
     - acsc_rst after every band change (search end, rail steps, recovery, tracking).
     - model cold start at N = 8 and 15 at every corner with the residual carried; logic bench case
       asserting an acsc_rst after every band change.
     - Met: 99 band changes in the logic bench, none without ACSC_RST; model cold start 18.2 to 20.2 µs
       (model bench) at every corner with the residual carried.
   * - R19
     - In the tt loop CLK_OUT had no rising edge from 0.28 to 0.66 µs at N = 15, then ran at 95 %
       duty falling to 65 %: the integrator started far from its settled point and slewed at 0.25
       V/µs.
     - High
     - Bounded starving (steering pair with floors), a faster integrator, and a clock gate that
       holds CLK_OUT low until the corrector has settled.
     - duty bench settling from park and from either rail with the shortest pulses; loop bench
       duty_pct and shortest pulses at every corner.
     - Met: the corrector settles from park in 0.09 to 0.22 µs and from either rail in at most 0.32
       µs with every pulse kept (duty bench); in the whole IP CLK_OUT reads 49.9 to 50.4 % with its
       shortest high and low pulses 902 and 580 ps at 480 MHz (rows loop_duty, loop_pulse_high,
       loop_pulse_low, schematic, the clean-clone ``.ci/run``).
   * - S1
     - Locked at N = 15, VDD drifts slowly from 1.20 to 1.14 V: at a fixed code f moves near 11 %,
       more than the fine span from mid code, and LOCK clears under a running tile.
     - High
     - Tracking: while locked, an outward crossing of the threshold steps the band with an acsc_rst
       and the hop gear, LOCK held.
     - logic bench cases with VDD ramped 1.26 to 1.14 V and temperature −40 to 125 °C at N = 8 and
       15.
     - LOCK held with no cycle slip through the VDD and temperature ramp, started 1 µs after LOCK,
       at N = 8 (3 band steps) and N = 15 (6 band steps); the phase error reaches 1.49 and 0.93 ns
       during the ramp, because the ramp is faster than the integral path follows (logic bench,
       model).
   * - S2
     - An entry stored at 1.200 V is reloaded 12 mV lower: the code is 2 % off and 1/64 LSB a cycle
       needs tens of microseconds.
     - High
     - The hop gear after every hop, and every entry moved by the locked N's drift.
     - logic bench case relocking after supply and temperature moved since the entry was stored.
     - Met: at most 94 ps from 2 µs after the hop (logic bench, model). The earlier 5436 ps came
       from a stimulus that moved supply and temperature before N = 8 had declared LOCK, so no entry
       followed the move; the case now moves them 1 µs after LOCK.
   * - S3
     - LOCK rises with nanoseconds of phase error, because the count is exact whenever the P-path
       holds frequency.
     - High
     - LOCK also needs both BB values in each of the four windows and the lock gear.
     - logic bench case with a wrong stored code, in which LOCK stays low until the phase settles.
     - Met: with a wrong stored code the phase error reaches 1361 ps before LOCK and stays at 21 ps
       while LOCK is high (logic bench, model).
   * - R20
     - tt, N = 8, whole IP: in the hop gear of 1 LSB the fine code climbs 6 codes while the P-path
       alone takes the error through zero, ending at −151 ps and growing; ff, N = 8 reads 202 and 252
       ps from first errors of 3 and 5 ns.
     - High
     - A hop starts in the lock gear (1/16 LSB); a one-sided run climbs only after the climb
       threshold of its N (22 to 26 cycles), then doubles every cycle; in a relock the first reversal
       after a climb retracts the last four cycles' steps.
     - Loop bench: settling runs from the transistors' first error and from ±(one output period + 1
       ns) at N = 8 and 15, every corner (rows lock_tt and lock); model bench: REF phase step of one
       output period + 1 ns in lock (row step_overshoot).
     - With the drawn cell (run of aeab557) the lock row reads 29.0 / 78.4 / 84.3 ps at tt / ss /
       ff, the worst of six settling runs (model) behind ten transistor cycles that keep the count
       and correct the right way. Row step_overshoot: 2 / 4 / 2 LSB, missed at ss and pending (9 LSB at ss in the run of
       77968e2 and 17 in that of 7138a9f).
       With the schematic cell the lock row read 18.4 / 44.0 / 31.8 ps.
   * - R21
     - N = 15, tt card, ideal code 2047.6: the copied replica bits flip with the dither, the ACSC
       residual moves the code by about 50 codes for 5 µs and LOCK comes 4.7 µs late.
     - Medium
     - A held copy of the replica's fine bits on their own ports (REPB11 to REPB8), following the
       code in ACSC reset and refreshed without a reset once the code lies 128 codes outside the
       copy's span.
     - Logic bench case limit_cycle_replica_boundary_n15 (a slow supply rise takes the locked code
       across 2048); model bench at ss, where N = 15 locks at 3326, one code below 13 × 256; the
       osc bench's fine step at every carry.
     - Met (run of aeab557): the case passes with the code from 2041 to 2054 and no change of the
       copy; on a copy of the logic with a live copy it fails (13 copy changes, phase error −144
       to 117 ps). At ss the loop at N = 15 locks, where it had hunted without LOCK (row lock
       78.4 ps), and the fine step at ss is met (R2).
   * - R22
     - N = 15, tt card, a 20 mV ramp: at the band step 5 → 4 the band changes one REF edge before the
       accumulator, so one cycle runs 10 % slow and the phase jumps to 2.85 ns with LOCK high.
     - High
     - Band and accumulator change on the same REF edge at tracking and rail steps.
     - Logic bench cases tracking_step_n8 and tracking_step_n15 (supply ramp through a band step,
       worst single-cycle frequency error, back inside 200 ps within 2 µs with LOCK held).
     - Both cases pass on the card fitted on the extracted cell (run of aeab557). With the
       schematic cell tracking_step_n15 read one cycle −0.17 % of f at the band step (−10 % before),
       back inside 200 ps 0.29 µs after it, and tracking_step_n8 was a listed miss, hunting by up
       to 250 ps for 3.9 µs under the continuing ramp.
   * - R23
     - N = 15, tt card, a 50 mV supply step: the phase error runs to 17 ns for 7 µs while LOCK stays
       high, because loss of lock watches only the count.
     - High
     - LOCK also falls on a one-sided BB run of 60 cycles in any gear.
     - Logic bench case loss_of_lock_on_supply_step.
     - Case loss_of_lock_on_supply_step passes: the phase error passes a quarter period 0.16 µs after
       the step, LOCK falls 1.94 µs after it, and rises again 14.25 µs after it once the ACSC's tail
       has settled.
   * - R24
     - tt card, hops between three N with a 20 mV step between two: LOCK comes 7 to 9 µs after a
       release, entries follow the supply only while LOCK is high, and a relock from an entry 2.4 %
       off takes 3.5 to 3.8 µs.
     - High
     - LOCK after a hop on 16-cycle windows closed every 8 cycles, two in a row; entries written and
       moved from that LOCK.
     - Model bench rows lock_after_hop and relock_stale (0.5 % off); 2 and 3 % printed; logic bench
       case close_hops_supply_move.
     - Run of aeab557: row lock_after_hop 1.81 / 1.81 / 1.81 µs, met, with the code held for up to
       12 cycles after a hop (without the hold ff read 1.06 or 2.44 µs from one fit of its card to
       the next); 1.06 / 1.06 / 1.81 µs in the run of aa35ab1, with the ratio-leg bias. Row relock_stale 2.25 / 2.35 / 1.93 µs
       (2.15 / 2.35 / 1.86 µs at aa35ab1), missed at tt and ss and pending; 2 and 3 % entries
       read 3.0 to 3.3 µs. Case close_hops_supply_move is a listed miss. At tt the 1.81 µs stands
       on an edge: a 0.1 % change in the tt card's supply gain moves the stored N = 8 entry by a few
       codes and reads 2.06 to 2.44 µs, because the one-sided run after the hop, counted through the
       hold, passes the climb threshold (behavioural card; pending item lock_after_hop_margin).
   * - R25
     - The reference spur and the static phase error were read from the last five of ten settling
       cycles.
     - Low
     - Read from a whole-IP transistor run already in lock at tt, 40 cycles.
     - Loop bench at tt (stretch rows ref_spur and static_phase).
     - Spur −36.86 dBc and static phase error 21.98 ps at tt with the drawn cell (run of aeab557,
       extracted; −50.7 dBc and 5.6 ps with the schematic cell), from the 40-cycle
       whole-IP run in lock started from this build's fit (R36); ss and ff are not measured.
   * - R26
     - N = 15, a 50 mV step: a one-sided run counted only in the lock gear never completes, because
       the gear climbs first.
     - High
     - The run is counted in any gear; 60 cycles, longer than a tracking step's run and shorter than
       64.
     - Logic bench cases loss_of_lock_on_supply_step and tracking_step_sixteenth_off.
     - Cases loss_of_lock_on_supply_step and tracking_step_sixteenth_off pass: the landing a
       sixteenth of a band off holds LOCK and is back inside 200 ps 0.89 µs after the step; both
       supply ramps and both limit cycles at the range's ends hold LOCK.
   * - R27
     - An ACSC reset 1 µs after a 50 mV step releases 37 mV of held compensation in one cycle, a 6 %
       step at N = 15.
     - Medium
     - Refresh the replica copy without a reset and skip the reset at tracking steps; the model
       carries the ACSC's supply path. It changes the oscillator cell.
     - Dco and ACSC transistor runs with 20 and 50 mV steps near a refresh (not built).
     - In part: the held copy of R21 is refreshed without a reset once the code leaves its span.
       Hops that change the band or the copy and the tracking band steps still reset the ACSC,
       and the model does not carry the supply path (replica_copy in signoff/pending).
   * - R28
     - BB reverses ln(φ0/φd)/g + 2 cycles after the worst first error, so a 3/g threshold still
       overshoots; a 3 % entry at N = 15 is 1013 codes away, which BB gears cannot walk inside 2 µs.
     - High
     - Climb threshold per N from its g at its weakest corner; the top gear follows the band. The
       frequency counter for stale entries is planned after the drawn cell.
     - Model bench rows step_overshoot and relock_stale, 2 and 3 % printed.
     - Thresholds 22 to 26 cycles for N = 8 to 15 from the ss loop gains. Rows step_overshoot and
       relock_stale as in R20 and R24; the stale entries of 2 and 3 % read 3.0 to 3.3 µs (model), as
       the finding expects without the counter (stale_counter in signoff/pending).
   * - R29
     - Four 32-cycle windows take 4 µs, so with hops every 4 µs LOCK never rises; a follower that
       runs without LOCK counts one supply move twice.
     - High
     - Short LOCK windows after a hop; the active entry is written under the same condition that
       moves the others, and only a loop-written entry moves them.
     - Model bench row lock_after_hop; logic bench case close_hops_supply_move.
     - As R24: LOCK 1.81 / 1.81 / 1.81 µs after a hop's release at tt / ss / ff (1.06 / 1.06 / 1.81 µs at
       aa35ab1, not held within 2 µs over fits: lock_after_hop_margin); close hops across
       a 20 mV rise are a listed miss, because the rise comes before LOCK in its stay.
   * - R30
     - tt, after a 20 mV rise, the relock in band 5 walks 743 codes to the rail and steps the band
       there, about 2.7 µs.
     - Medium
     - During a relock the band steps at a tracking threshold crossing.
     - Model bench row relock_stale (entries near either band end).
     - The relock runs from entries near either band end, half of them with the true code past
       the tracking threshold, count in row relock_stale: at most 2.25 / 2.35 / 1.93 µs at tt / ss
       / ff (run of aeab557), pending with R24.
   * - R31
     - A second hop request one REF cycle after the first loads its entry before the drift mover
       has passed it: the phase is inside 200 ps 0.59 µs after the request, but LOCK rises 3.3 µs
       after the release (held-out model runs, tt card).
     - Medium
     - Every entry is pending from the start of a drift until the mover has passed it, and a hop
       loads only an entry that is not pending.
     - Logic bench cases hop_inside_hop_1_cycle and hop_inside_hop_2_cycles: N = 9 and N = 8 lock,
       VDD and the temperature rise by 1 mV and 1.04 °C, then N = 10 and N = 9 are requested one
       and two REF cycles apart.
     - Met (logic bench, model, tt card, run of 5292aff on the logic branch, and the same in the run of aeab557): N = 9 loads the code
       the mover left (fine 2010) and LOCK rises 1.81 µs after the release in both cases; every
       other entry moves by +5 to +12 codes at the hop and by at most one code at that LOCK. On a
       copy without the repair the two-cycle case loads fine 2004 and has no LOCK 3.2 µs after the
       release; the one-cycle case passes there too, because the mover starts at the entry
       requested when it starts (``notes/logic-r31-hop-inside-hop.md``).
   * - R32
     - The rail-step count survives hops and the exit from CAL_FAIL, so close hops that each rail
       once end in CAL_FAIL.
     - Medium
     - The count is cleared at every entry load and when a hop leaves FAIL.
     - Logic bench case close_hops_each_railing_once: three stays at N = 15 from an entry below
       band 5's lower threshold, with hops to N = 8 between them, each shorter than a LOCK.
     - Met (logic bench, model, runs of 5292aff and aeab557): each stay steps from band 5 to 4 once, at 2.89,
       5.76 and 8.98 µs, and CAL_FAIL never rises. On a copy without the repair the third stay
       raises CAL_FAIL at 8.92 µs (``notes/logic-r32-rail-steps-across-hops.md``).
   * - R33
     - A BAND_STEP write in lock is later taken as drift and moves every other entry by up to a band.
     - Medium
     - The snapshot keeps band and code apart and counts its bands at the present band step, so a
       new step changes both totals alike.
     - Logic bench case band_step_write_in_lock: BAND_STEP 3400 written while locked at N = 15 in
       band 4, then a hop to N = 8.
     - Met (logic bench, model, runs of 5292aff and aeab557): the N = 8 entry loads fine 688 against 687 stored,
       +1 code. On a copy without the repair it loads 1076, +389 codes
       (``notes/logic-r33-band-step-write-as-drift.md``).
   * - R34
     - The replica copy can change on the last edge of an ACSC reset, one cycle after the ACSC is
       released, and the held copy then keeps the residual of R21.
     - Medium
     - The copy is taken only while more than one reset cycle remains and skips the edge that
       applies a load or a band step; a hop takes it from the entry it loads.
     - Logic bench case replica_copy_after_acsc_reset: a tracking step at N = 15 that lands on fine
       3328, whose code leaves that 256-code span on the last edge of a 19-cycle ACSC reset.
     - Met (logic bench, model, runs of 5292aff and aeab557): REPB changes only at the step, none after the
       reset's fall. On a copy without the repair REPB changes one cycle after the fall
       (``notes/logic-r34-replica-copy-after-reset.md``). On the tt card fitted with the ratio-leg
       bias (run of aa35ab1) the step no longer sets up the case, a listed miss
       (logic_case_replica_copy_reset).
   * - R35
     - A settle field of 255 in START_TIMES is accepted and never enables CLK_OUT.
     - Low
     - The settle count is nine bits wide.
     - Logic bench case largest_settle_time, a settle field of 255.
     - Met (logic bench, model, runs of 5292aff and aeab557): CLK_EN rises 256 cycles after DCC_EN. On a copy
       without the repair it never rises (``notes/logic-r35-largest-settle-time.md``).
   * - R36
     - The 40-cycle run in lock at tt starts from the committed tt card's code, 82 codes from the
       code that the same run's fit settles to, so the static phase error reads the P-path holding a
       frequency error (110.9 ps).
     - Medium
     - Start the run in lock from the code that this build's fit settles to, carried onto the
       transistors' code through the model's code for the frequency at which the transistors run at
       the characterisation's code in the fit's own pulse deck. The 82 codes compared the model's
       own code with the transistors'; the card and this build's fit settle within a code of each
       other. The start lacked the P-path's lock offset (21 codes) and the characterisation code's
       error in transient (23 codes).
     - Loop bench prints ``lock_start_distance_codes`` and fails beyond the 2.5 codes that BB walks
       in the run's 40 cycles; unit tests of the distance, the quiet-window frequency and the carry.
     - Repaired at a385bcf (loop bench at tt, extracted): the run started at fine 2886.83, 0.002
       codes from the settled code, the code held 2886 and 2887 for all 40 cycles, and the rows read
       22.78 ps and −37.06 dBc. In the clean-clone run of aeab557 it started 0.001 codes from the
       settled code, the code ran from 2886 to 2887, and the rows read 21.98 ps and −36.86 dBc.
       With the lock offset alone (cdeb040) it started 23 codes low, held
       +55.6 ps until the gear climbed at cycle 31, and read 39.72 ps and −45.99 dBc
       (``notes/loop-run-in-lock-start.md``).
   * - C1
     - Constant-gm bias: bandwidth 0.67 MHz at ss_cold, 3.13 at ff_hot_high.
     - High
     - IB_PP from a resistor-ratio leg; ip(N) 5 and 30.
     - Transfer bench at the crossings.
     - Met where run: 1.09 to 2.79 MHz (aa35ab1); ff, ff_wcs not run.
