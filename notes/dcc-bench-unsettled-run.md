# Duty bench: a corrector that does not settle stopped the bench

With the OTA's inputs swapped (tests/faults/dcc_ota_inputs_swapped.patch), the duty bench exited 1 at ss (`signoff sim` on a patched copy, schematic, run ota_ss_before), so the fault counted as a crash and not as a catch.
The bench refused every run whose duty had not settled. With the feedback turned positive, park leaves VST at the steering centre, an unstable point, and it drifts away slowly: 0.66 V at 0.02 us, 0.92 V at 0.2 us and 1.09 V at 0.3 us. CK was therefore still moving when CKEN rose at 0.32 us. The three rail runs had already run into a rail and held 68.4, 24.4 and 79.7 % at OUT.

The waveform was valid, and only the corrector had failed, so the bench now reports what it can measure:

- The duty is the share of time above mid-supply over the last 24 input periods, so a clock held at a rail reads 0 or 100 %.
- A start with a run that has not settled gets no settling figure, and the bench says why.
- The shortest pulses are left out when OUT is held at a rail in a run.

A missing, short or garbled data file and an ngspice failure still stop the bench with exit 1, as they leave nothing to measure. A dropped or extra pulse and OUT rising while CKEN is low stop it too, because no row judges them as figures. So does a rail run that its deck ended early as settled but that has not settled by the bench's own measure.
Only the park run's settling has a row (duty_settle). The rail runs' settling figures need rows of their own, or an unsettled rail run fails nothing by itself.

With the bench mended, the same fault reads 14.94, 80.16 and 15.57 % at tt, ss and ff, and the reference-divider fault reads 55.09, 55.45 and 54.66 % (`signoff sim` on patched copies, runs ota_tt to ota_ff and ref_tt to ref_ff, schematic). At ss the OTA fault leaves out settle_park_us, so duty_settle fails there as well.
