# Loop model: a restart cannot start with DIV lagging

The first N = 15 lock run of the loop model (tt, plan parameters) was meant to start with DIV 1 ns
behind REF, set by the ring's initial phase, and started with DIV 1086 ps ahead instead. After the
zero-phase restart the divider counts from the first ring edge after RSTB rises, about 120 ps after
REF's edge (logic output delay and flop delays), so the first DIV edge lands between one ring
period ahead of the next REF edge and about 120 ps behind it. No ring phase gives a 1 ns lag at
480 MHz (2.08 ns period). The deck now delays REF's edges after release by `ref_shift` (negative
moves them earlier), switched in three quarters of a period after the release edge, where both
trains are low; `model/loop_model.py` measures the restart's own error first and sets the shift.
With it the first error is +967 ps at N = 15 and +966 ps at N = 8: the UP pulse already speeds the
ring during the cycle that it measures, so the first pairing reads about 33 ps less than asked.
