# Divider bench: release latency printed after a failed measurement

A scratch copy of the level shifter and divider bench at ss with a 2.5 GHz clock through 50 Ω (schematic) printed a release latency of 8 and 15 clock edges although its DIV edges could not be measured and every other figure came out empty. The bench set the latency to N first and cleared it only when the release delay fell outside one clock period; with the delay undefined both tests failed and N stood. The fix starts the latency at 0 and sets it to N only when the delay is defined and lies within one clock period, so a failed measurement prints 0. At 2.0 GHz (ss, 50 Ω, schematic) the same logic now prints 0 as well, because DIV then lags its clock edge by 0.90 ns, more than one 0.5 ns period, and the edge count is no longer unambiguous; the division ratio there is still exact (8 and 15).
