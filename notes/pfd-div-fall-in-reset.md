# PFD: DN widened when DIV fell during the reset

With DIV high for 1 ns, scratch runs of the detector at ss (schematic, realistic 60 fF switch loads) showed DN 48 ps wider than UP at zero phase offset and a gain of 1.45 between -20 and +20 ps, against 17 ps and a gain of 1.0 with DIV high for 3 ns. At ss the reset asserts about 1.2 ns after the clock edges, so DIV's falling edge landed inside it. The kit flip-flop resets its output through the master while the clock is high and through the slave once the clock is low, and the changeover delayed DN's fall by 30 ps (dn_q fell 1430 ps after the edge instead of 1400 ps). The fix stretches each clock's high time inside the detector: a kit OR of the clock and a copy delayed by two dlygate4sd3 cells (about 1 ns at ss), the same on REF and DIV so both rising edges see one OR gate. Both flip-flops now always reset with the clock high, and the ss results for DIV high 1 ns and 3 ns are identical to 0.1 ps.
