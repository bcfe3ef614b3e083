# Ring model: OpenVAF takes no bus ports

A test module with a bus port (`inout [2:0] a; electrical [2:0] a;`), tried before the ring model
was written, stopped the installed OpenVAF with "'a' was not found in the current scope" at the
first indexed access `V(a[k])`. `model/ring.va` therefore lists every code pin as a scalar port,
in the oscillator cell's order and MSB first (BANDB14 to BANDB0, FINEB9 to FINEB0, IPB5 to IPB0).
