# Drawn cell: the top of the range at ss fell to 441 MHz

With the DCR unit at W 0.15 um the drawn and extracted cell ran its fastest code at 441 MHz at ss
(ring bench, extracted), against 480 MHz for dco_fmax and the 528 MHz of range_high_margin. The
same bench on the schematic, with no wire loads at all, read 559 MHz, so the wiring took 21 %.
Each ring node carries 65 to 90 fF of wiring: about 38 fF to VDDI and 26 fF to VSS from the
supply lines that run beside the output tracks, and 5 to 8 fF to its complementary node, which
switches the other way and so counts about twice. The schematic's estimate was 10 fF.

The ring's own loading could not come down by that much without a new ring, so the fix is in
the DCR. Every DCR and replica unit is now W 0.25 um (L unchanged), which raises VDDI in the top
band at ss from 0.758 to 0.844 V, still 0.30 V below VDD. The base row went from 296 to 240
units (replica 37 to 30, the same 1/8), so the slowest code at ff stays below 243 MHz.
The rows, the fine array and their ratios are as before. Ring bench, extracted: 799 / 560 /
1096 MHz at tt / ss / ff. The osc bench of the clean-clone run of 2f16970 reads 216.0 MHz for
the slowest code at ff, 0.89 of 243 MHz; a trial run with a base of 224 units read 203.5 MHz.
Unit W 0.20 um gave 514 MHz at ss, under the 528 MHz margin.
