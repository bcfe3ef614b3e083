# Logic: a BAND_STEP write in lock was taken as drift

In the logic bench case band_step_write_in_lock, N = 15 locks in band 4, BAND_STEP is written
with 3400 (the nominal step is 3200), and N = 8 is requested 0.5 µs later. On a scratch copy of
the logic of 52c1f0e with the repair taken out, the N = 8 entry was loaded with fine 1076 where
it was stored with 687, 389 codes or about 3 % off (model, tt card). With the repair it loads 688.

Cause: the drift snapshot was one total, band × step + code, taken with the step of its time,
while the present total used the new step, so the write read as 4 bands × 200 codes of drift,
which the mover scaled to band 1.

Fix: the snapshot keeps band and code apart and its bands are counted at the present step, so a
new step changes both totals alike and no drift is lost.
