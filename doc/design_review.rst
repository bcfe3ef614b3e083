Design review
=============

The plan was reviewed twice by reviewers who had no part in it and read only the requirements and
the plan. The first round found R1 to R8, which the plan now carries; the project's review table
(Design review table, in the documentation) names the test or run that shows each and its result.
The second round worked three cases by hand through the plan; they are recorded here with what
was run against each.

.. list-table::
   :header-rows: 1
   :widths: 28 9 36 27

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1. Locked at N = 15, 1.20 V and mid code, VDD drifts slowly to 1.14 V. The ACSC passes
       slow changes, so at a fixed code f moves by about F·ΔVDD/(VDD − VDDI), near 11 %, more
       than the fine span can take from mid code. The accumulator rails, LOCK clears and the
       band steps under a running tile.
     - High
     - Still open. The oscillator's fine span at tt is 7.7 to 20.9 % of f from the top band to
       the bottom (osc bench, schematic), and 10.7 % in band 9, where N = 15 locks, so the case
       holds for the present cell. The fine span must be sized for supply and temperature drift
       from any accepted code, with the replica following the upper fine bits to keep its ratio.
     - Model runs that ramp VDD and temperature across their ranges with LOCK held; listed in
       the pending list as supply_drift.
   * - S2. An entry stored at 1.200 V is reloaded after VDD has settled 12 mV lower. The code is
       about 2 % off; the P-path holds frequency only with a phase error near 2 ns, and at
       1/64 LSB a cycle the integral path needs tens of microseconds to bring it inside 200 ps,
       against the 2 µs relock row.
     - High
     - Not built yet. After every hop the integral path starts with a large K_I and halves it at
       each BB reversal down to 1/64 LSB. The first transistor loop showed the same mechanism: a
       preset code 4.5 % off held a steady 3.5 ns phase error (see the loop notes), and the
       present loop at N = 8 still ends with a 120 ps mean error that drifts from 114 to 125 ps
       over its last 20 cycles (loop bench at tt, schematic), which the stretch row on static phase misses.
     - Relock cases in which supply and temperature changed since the entry was stored, held to
       2 µs; listed as relock_gear.
   * - S3. LOCK needs four exact counts and the accumulator within 2 LSB over them, but at
       1/64 LSB a cycle the accumulator cannot move 2 LSB in 128 cycles, and the count is exact
       whenever the P-path holds frequency, so LOCK rises with nanoseconds of phase error.
     - High
     - Not built yet. LOCK also requires both BB values in each of the four windows; a clean
       limit cycle of 8 to 11 equal samples meets this, a stuck BB does not.
     - A logic bench case with a wrong stored code in which LOCK stays low until the phase
       settles; listed as lock_detector.
