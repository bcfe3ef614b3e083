# CI cost: the divider and PFD's share of a whole-IP deck

The whole-IP decks of the loop bench spend their time evaluating devices. In the N = 15 deck at
tt (loop bench on this branch at 5478c6d, extracted oscillator cell) ngspice reports 820 CPU-s of
transient analysis, of which 749 CPU-s (91 %) is matrix load, over 147,846 Newton iterations:
5.07 ms of device evaluation an iteration for all 839 transistors and the kit cells around them.

A deck of the divider and PFD alone (with the reference buffer and the two kit buffers on DIV and
BB) at N = 15, clocked at 480 MHz and REF at 32 MHz through 50 Ω with real edges, 500 ns with the
same options, took 108.4 CPU-s of load over 56,542 iterations: 1.92 ms an iteration. Every device
is evaluated at every iteration of the whole-IP deck, so the divider and PFD take about 38 % of
its device evaluation, or about 35 % of the deck (4.8 of its 13.7 CPU-minutes), somewhat below
their 46 % share of the transistors (384 of 839). A divider and PFD of half the transistors would
cut a whole-IP deck by about a sixth. That redesign is not made here.
