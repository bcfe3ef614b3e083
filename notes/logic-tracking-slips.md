# Logic: LOCK stayed high while the loop slipped cycles in supply and temperature moves

In the ramp cases (VDD 1.26 to 1.14 V and −40 to 125 °C in 60 us) LOCK never fell, but the phase
error reached 15 ns and wrapped, and the relock after a 20 mV and 50 °C move failed with 8 ns
2 us after the hop (model, card without the ACSC residual). The integral path doubled its gear
only once every 32 cycles of one BB value, and each tracking step put it back to the hop gear,
so it took about 8 us to climb from the lock gear to the top one. Late in the ramp the code also
had to move faster than 16 LSB a cycle. After the first 32-cycle run, the gear now doubles every
8 further cycles while the run lasts, and the acquisition gear is 32 LSB a cycle. The ramp
cases now count cycle slips while LOCK is high and fail on any. With the fitted tt card the ramps
hold LOCK with no slip. The worst phase error during them is still 9.1 ns at N = 8 (just after a
tracking step) and 5.3 ns at N = 15 (model, logic bench), so these ramps are faster than the
loop can follow within the 200 ps it holds in steady lock.
