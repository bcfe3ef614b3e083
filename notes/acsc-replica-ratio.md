# ACSC: the best VIC to R-VIC ratio is not exactly k = 8

With the sinks in the ratio of the replica's width (k = 8) and the first DCR of plain PMOS rows,
VDDI's rejection at tt was 17 dB in an AC run (schematic, band 10, fine 680, ring replaced by a
resistor). The main DCR drops about 0.5 V at 480 MHz while the replica, which carries only the
R-VIC's current, drops 0.05 V, so per unit width the two pass different currents per volt of
supply; the cancellation needs G_m / G_m,R equal to that ratio, and the rejection falls from
33 dB to 27 dB for a 6 % error and to 19 dB for 11 %. With the present DCR of equal cells the
best ratio in the same run at tt, band 9, is 8.2 at fine 300, 8.4 at fine 512 and 8.9 at fine
800, because the replica follows the band rows only. The sinks are 34u and 4u (8.5, centred on
the fine span): 26.5, 37.2 and 28.4 dB at fine 300, 512 and 800 at tt, and 36 dB at ss and
29 dB at ff at fine 300.
