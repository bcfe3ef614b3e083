# Loop: the reference spur and static phase were read while the loop still settled

The loop bench read the reference spur and the static phase error over the last five of its ten whole-IP cycles after a 1 ns step.
In the loop run at tt of c8d45c4 (schematic) they read −25.0 dBc and 515 ps, against −35 dBc and 40 ps, while the phase error still fell by a fifth a cycle (1268, 1021, 803, 629, 482 ps at N = 15).
Those cycles say nothing of the locked loop.

Fix: at tt the loop bench runs the whole IP on transistors already in lock at N = 15 and reads both figures there, over the last 20 of 40 cycles after the release.
The run starts in the lock gear from the settled model's codes: the transistors' own code moved by as much as the model's code moved while it settled over 100 cycles, and the model's VDDI.
At ss and ff the bench prints neither figure.

The deck costs about a fifth of the loop bench's CPU time over the three corners, so it runs inside the bench and not as a target of its own.
In loop bench runs on one machine within an hour, the deck took 6.85 CPU-minutes against 9.67 for the rest of the tt bench, 10.60 at ff and 10.67 at ss (22 %), and 7.75 against 11.58, 10.60 and 10.67 in the last tt run (24 %).
It runs in series after the settling runs, on one core, and took the tt bench from about 6 to 14 minutes of wall time.

In the last tt run (b16278d with uncommitted changes to rtl/, schematic) the transistors started at fine code 680 and 106/256 (the model settled at 747 against its preset 743.08), the restart's error of 364 ps fell inside 200 ps by cycle 3, and the rows read −53.0 dBc and 10.1 ps (mean −10.1 ps).
The mean comes mostly from the end of the run: the phase error held +1 to +5 ps from cycle 20 on, so BB stayed one-sided, and after about 30 cycles the integral path climbed from code 682 to 745 in six cycles and the error reached −116 ps at cycle 39 (see the note on the climb in lock).

The static phase also follows the preset code, because 40 cycles in the lock gear (1/16 LSB a cycle) move the code by at most 2.5 codes.
Two runs of the deck on the c8d45c4 logic, from fine codes 678 and 0/256 and 681 and 106/256 with the other presets equal, read 10.2 and 1.1 ps (−48.1 and −51.3 dBc), about 2.7 ps a code.
