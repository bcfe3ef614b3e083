# Loop: the model's comparison run started a tenth short of the transistors' first error

The loop bench starts its model run from the transistors' first phase error by moving REF by that error less the model's own restart error.
In the loop run at tt of c8d45c4 the model then measured 2058 ps where the transistors measured 2288 ps at N = 15 (855 against 893 ps at N = 8), and the whole of model_error_pct, 10.0 %, was that first cycle (230 ps of 2288).

Cause: the P-path acts within the first cycle.
When REF leads, its edge opens an UP pulse that lasts until the DIV edge, and the ring runs faster meanwhile, so DIV arrives earlier than the move alone puts it (about a tenth of the move at tt).
The transistors' first error already holds that action, while the move did not allow for it.
When DIV leads, the pulse starts after the DIV edge, so an early first error needs no correction.

Fix: the model run moves REF again by a secant step through the runs so far until its measured first error lies within 10 ps of the one asked for (three runs for a late first error, one for an early one, in the tt run below).
The worst-start runs use the same rule, so their first error of one output period plus 1 ns is the one measured at the PFD.
In the loop run at tt with this fix (schematic and model, hop gear 1/4 LSB a cycle in both runs), the model started from 1563 ps against the transistors' 1558 ps and model_error_pct read 1.67 %.
