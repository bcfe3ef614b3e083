# Loop model: edges seen a time step late

The ring model makes its clock from the phase node, and an adc_bridge turns it into the XSPICE
clock at the first time point after the crossing. A first run at a 50 ps time step put the ring's
edges 0 to 51 ps late (mean 26 ps) against the phase node's own integer crossings, and the phase
errors read in steps of the time step. REF had the same fault, its crossing lying between two PWL
corners. REF's PWL now has a corner just past mid-swing at each rising edge, so REF's event lands
on its time, and runs that measure phase (bandwidth, the transistor loop's conditions) use a
10 ps step; relock and cold start use 20 ps, well inside the 200 ps they are judged on.
