# Loop model: a restart cannot start with DIV lagging

The first N = 15 lock run of the loop model (tt, plan parameters) was meant to start with DIV 1 ns
behind REF, set by the ring's initial phase, and started with DIV 1086 ps ahead instead. After the
zero-phase restart the divider counts from the first ring edge after RSTB rises, about 120 ps after
REF's edge (logic output delay and flop delays), so the first DIV edge lands between one ring
period ahead of the next REF edge and about 120 ps behind it. No ring phase gives a 1 ns lag at
480 MHz (2.08 ns period). A phase error at release is therefore made by moving REF: the model
decks (`model/deck.py`) write REF as a PWL of edges placed in Python, so a run moves every REF
edge after a chosen time by the step it asks for, as the transistor loop bench does.
