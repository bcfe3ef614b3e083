# Budget: frozen crossings of the edge blocks

The edge blocks (divider, detector, reference buffer, corrector and driver) are frozen at each
path net's crossing: the net and its neighbours are held at their transient values and .noise
reads the noise current into the net, while the hold's current is the current that charges it.

- The first divider path counted the first 2/3 cell's dynamic node B2. At DC nothing drives that
  node, so the hold's current read zero and the node alone gave 180 ps a DIV edge. B2 is held
  but not counted; the cell's output MOD0 and the gates on either side are.
- The corrector's starved node SB moves at 2.3 V/ns, so its window is 270 ps. Its noise current
  at 1 MHz, mostly the bias block's noise through the steering pair, was first taken as white to
  infinite frequency, which read 5.4 ps an edge. That noise is low-passed by the steering nodes'
  capacitors, so it moves every edge alike. Each net's noise current is now sampled through its
  window with every image folded into the band, and only what lies above half the edge rate
  reads as white. The corrector and driver then give 0.6 ps.
