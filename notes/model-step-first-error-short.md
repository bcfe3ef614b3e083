# Model: a late first DIV edge comes in short of the REF move

The phase step runs of the model bench release N's right entry and move REF's first edge after
the release so that it sees one output period plus 1 ns of error, of each sign. Moving REF by the
wanted error less the restart error read on a run without the move gave the right error when DIV
came first, but 4344 ps instead of 4906 ps at N = 8 when REF came first (model, step runs on the
committed tt card).

Cause: when REF's edge leads, the PFD raises UP from REF's edge on and the P-path speeds the ring
for the whole 4.9 ns before DIV's edge arrives, so DIV arrives about 11 % of the error sooner.
When DIV leads, the P-path starts only at DIV's edge and the move is exact.

Fix: the bench runs short trials that stop two REF cycles after the first edge that follows the
release, and sets the move by a secant through the last two trials until the first error lies
within 10 ps of the target. On the committed tt card (model) an early edge needed one trial and a
late one three, and the first errors came to 4904, -4899, 3084 and -3080 ps at N = 8 and 15
against targets of ±4906 and ±3083 ps. The settling run repeats the last trial's move and must
start from the same error.
