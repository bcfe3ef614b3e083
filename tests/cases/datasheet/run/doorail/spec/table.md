| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest band at its slowest fine code, transistors | at most 256 | 216 | MHz | ff | 80.7 | 216 | met on the schematic |
| duty farthest from 50 % of the 256 and 480 MHz runs, transistors | at least 47, at most 53 | 49.1 | % | tt | 49.1 | 51.6 | met on the schematic |
| as duty, every sample of a fixed-seed mismatch run, transistors | at least 47, at most 53 | 49.4 | % | tt sample 1 | 49.4 | 50.7 | met on the schematic |
| closed-loop -3 dB bandwidth at N=8, model | at least 1, at most 3 | 1.26 | MHz | ss | 1.26 | 1.8 | met on the schematic |
| 10 kHz to 16 MHz at 480 MHz: an estimate from .noise and the ring's impulse sensitivity, model | at most 15 |  | ps |  |  |  | not measured |
| largest difference of model and transistor phase-step responses, in % of the step | at most 20 | 16.4 | % | ss | 2.4 | 16.4 | met on the schematic |
| failed checks of the self-checking bench, Verilator | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack of the routed logic at the kit's slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| drawn area of the oscillator cell (ring, DCR, replica, injection devices), reported | no limit | 64809 | um2 | the bounding box of dco | 64809 | 64809 | measured (stretch) |
