# PFD: UPB pulse 40 ps wider than DN

The first detector drove UP and DN from the flip-flops' Q and UPB and DNB from Q_N, each through a kit buf_4. In the detector bench (tt, zero offset, schematic) UPB was low for 773 ps while DN was high for 733 ps, and UPB fell 51 ps before DN rose; a scratch run at ss gave 46 ps of difference. The widths matter because the P-path injects for UPB's low time and sinks for DN's high time, so 40 ps of difference is 40 ps of static charge every cycle. The cause is the output stage's slower rise: it stretches an active-low pulse and shrinks an active-high one, and buf_4's internal stage is too strong to offset it. With an inv_2 followed by an inv_8 on all four outputs, each stage's asymmetry cancels the next, and scratch runs at zero offset gave UPB minus DN of -6.5 ps at tt, -15 ps at ss and +1.4 ps at ff, but UPB fell about 22 ps before DN rose, because Q_N is one inverter ahead of Q. A kit buf_1 ahead of the UPB and DNB pairs aligns the edges: scratch runs of the present schematic at zero offset give UPB minus DN of +2.0 ps at tt, -5.2 ps at ss and +6.3 ps at ff, with UPB falling 15, 30 and 5 ps after DN rises.
