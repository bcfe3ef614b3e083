# Duty corrector: dropped pulses after a preset far from the settled point

In the first transistor loop at tt (loop bench, schematic), CLK_OUT into the 300 fF tree had no rising edge from about 0.28 to 0.66 us at N = 15. It then ran at 95 % duty, falling to 65 % by the end of the 1.6 us run. At N = 8 it ran at 87 % falling to 59 %.

The loop deck preset the integrator at 0.8 V, and the park state pulled it to VDD, while the corrector settles near 0.56 V at tt. The OTA's 1 uA tail slewed the 4 pF integrator at about 0.25 V/us, so the starve gate stayed far off for microseconds. Strongly starved, the slow edge of the NMOS-starved stage could not finish inside half a 480 MHz period, and pulses were swallowed. The duty bench of the time was preset near its settled point and read 50.1 %, so no figure showed the failure.

The corrector was redesigned so that no integrator voltage can drop a pulse, and so that it settles quickly from any start:

- A steering pair shares 20 uA between the limiter diodes of two equal PMOS-limited stages, and each diode keeps a 6 uA floor of its own. The starving is bounded both ways, so the slowest edge at either integrator rail still finishes inside half a 480 MHz period.
- The integrator is 1 pF, driven by a degenerated NMOS OTA with a 10 uA tail, which slews at up to 9 V/us.
- Park (EN low) holds the integrator at the steering centre VREF, not at a rail.
- A clock gate built on a kit flip-flop holds CLK_OUT low while CKEN is low and opens and closes only while the gated clock is low. While CLK_OUT is held, the duty sense follows the gate's input, so the loop settles before CKEN rises.

The duty bench now starts each run from park or from either integrator rail, and it prints the settling time from each start and the shortest high and low pulse at OUT over every run.
