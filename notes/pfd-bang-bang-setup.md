# PFD: BB flipped only when REF led by about 100 ps

The first detector clocked its bang-bang flip-flop straight from DN with D = UP. In the detector bench (tt, DIV high 1 ns, schematic) BB stayed 0 with REF leading by 20 ps and by 100 ps, and read 1 only at 1 ns; a scratch sweep of the same schematic put the flip at 80 to 120 ps. The cause is the kit flip-flop's setup time: UP must settle that long before the clock edge, so the sample sat about 100 ps to the REF-leading side of zero, which the integral path would have held as a static phase error. A kit AND gate with both inputs on DN, as the clock delay, brought the flip to -3.8 ps at tt. Scratch runs then showed that the threshold follows the load on each side: one extra AND input on the REF flip-flop's Q moved it by 15 to 32 ps, and the top level leaves UP unloaded while DN drives the oscillator's switches. The fix takes D and the delayed clock from internal buf_2 copies of the flip-flop outputs. Bisection in scratch runs of the present schematic puts the flip at -8.7 ps at tt, +3.8 ps at ss and -11.2 ps at ff, so BB is right at +/-20 ps at every corner.
