# Loop: REF stopped one edge before the end of the run

The first ten-cycle decks at tt (schematic) paired only nine REF edges after the release, and CLK_OUT slowed to periods of 5 to 7 ns at N = 8 in the last 20 ns.
The reference's PWL is built up to the stop plus one period, and the bench passed the start-up's 5 ns period while REF runs at 32 MHz after the release.
The last REF edge was therefore left out, the PFD saw DIV edges with no REF edge, and the P-path pumped the ring slow.
The deck now builds REF to one reference period past the stop, and a test checks that the deck's REF holds every edge up to the stop.
