# ACSC error amplifier: the pair left saturation at ss

At ss (1.14 V, 125 C, schematic, DCR and ring replaced by a resistive stand-in) the loop gain at
1 MHz fell to 7.8 dB and VDDI's supply rejection to 12 dB, against 21 dB and 35 dB at tt. The
NMOS mirror load (6u/1.5u) needed 0.73 V of gate voltage when hot, while the PMOS pair's tail sat
at 0.93 V, so the pair had 0.2 V across it and its output conductance rose to 94 uS. The fix is a
mirror twice as wide (12u/1.5u): its diode sits at 0.57 V at ss and 0.51 V at tt, the loop gain
at ss is 19.5 dB and the rejection 23 dB in the same run; the load's flicker share falls with the
area, and the EA's input noise stays at 9.5 nV/rtHz at 1 MHz at tt.
