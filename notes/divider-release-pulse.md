# Divider: spurious DIV pulse at reset release

The first divider drew DIV as MOD0 gated by the synchronised release signal. In a scratch run of the divider alone (tt, 480 MHz through 50 Ω, N = 15, schematic) DIV rose 0.7 ns after RSTB, one clock edge after release, and stayed high for 0.9 ns before the counted edge at N cycles. The cause is the reset state: each cell is held with MODOUT high, because from that state the first MOD0 rising edge comes exactly N clock edges after release, so MOD0 is already high when the gate opens. A phase detector clocked by that pulse would see a DIV edge about 15 cycles early. The fix is a second kit flip-flop on the falling clock edge that opens the output gate one cycle after release, after the first edge has cleared MOD0. The level shifter and divider bench (tt, 480 MHz, N = 8 and 15, schematic) then shows the first DIV rise exactly N clock edges after release and no earlier pulse.
