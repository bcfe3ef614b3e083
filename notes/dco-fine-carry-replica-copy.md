# Oscillator: the fine step at band 0's MSB carry at ss was the replica's copy

At ss the step of band 0's MSB carry (2047 to 2048) read 0.127 % of f on the schematic cell and
0.0856 % on the extracted cell, against 0.08 %, while every other carry and band stayed at or
below 0.029 % (osc bench). Halving VIC's current, wider ACSC reset switches and 450 ns of
settling before the carry did not find it.

Cause: the replica DCR copied FINEB11 to FINEB8, so the carry also switched the replica's copied
bits, and the replica's step reached f through the ACSC. In band 0 at ss VIC takes a large share
of the DCR's current, so it showed as a step of several mean LSBs. With the copy held across the
carry the step is gone.

Fix: the replica's copied bits have their own ports, driven from the logic's held copy, which a
limit cycle across a multiple of 256 codes does not change. The osc bench holds the copy across
each carry as the logic does (the windows one code from the one before keep the copy of that
window). At ss the worst step is then 0.0285 % and the lowest carry step -0.0019 % (osc bench,
extracted cell).
