# Duty corrector: slow OTA and low gain at ss

At ss (duty bench ss1, schematic), the run at 256 MHz and 58 % input from the low integrator rail was refused as not settled: its running duty still read 52.3 % at 0.42 us. The run at 42 % input settled at 49.15 %.

A DC sweep of the OTA alone showed two causes. The 4/4 um PMOS mirror needed about 0.75 V of gate drive for the whole 10 uA tail, so it sourced at most 2.6 uA into the 1 pF integrator at ss, and VST rose at about 2 V/us instead of 10. The steering centre sat at VREF, so VST settled as low as 0.36 V. There the output NMOS of the pair is in triode and the OTA's gain falls from about 20 to 3, which leaves a large residual duty error.

The mirror is now 8/2 um, of the same area, and sources 6.8 uA at ss. The steering centre is a separate tap VC at 0.6 VDD in the reference divider, and park holds VST at VC, so VST settles between 0.47 and 0.87 V where both output devices are saturated. With these changes the bench reads 49.33 to 51.66 % at ss (ss2), 49.94 to 50.52 % at tt (tt3) and 49.57 to 50.14 % at ff (ff2), and settles from either rail within 0.33 us.

The OTA's gain is still only about 20, and it sets the spread between the 42 % and 58 % runs. A larger gain needs a cascoded output, which would narrow the range of VST.
