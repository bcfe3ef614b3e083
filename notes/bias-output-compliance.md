# Bias: output current moved 25 % across the pin range

The first bias reference copied its diode (6u/1u) into plain NMOS outputs of the same size. In the bias bench (tt, schematic) the output gave 17.2 uA at 0.3 V, 19.7 uA at 0.6 V and 22.3 uA at 1.0 V on the pin. The devices sit near weak inversion (0.36 V of gate voltage) where drain-induced barrier lowering sets the output conductance, and a scratch sweep of a 20 uA mirror showed that length does not cure it: from 0.3 V to 1.0 V the output rose 28 % at L = 1 um and still 14 % at L = 8 um. The fix is a cascode on every output and on the core's NMOS pair, biased by a narrow diode (1.6u/1u) fed from the PMOS mirror so the bottom devices keep about 0.15 V across them. The bias bench (tt, schematic) then gives 19.47, 19.82 and 20.07 uA at 0.3, 0.6 and 1.0 V (-1.7 % and +1.3 %), with -2.8 % and +1.1 % at ss and -1.8 % and +1.3 % at ff.
