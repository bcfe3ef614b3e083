# Model: the relock runs gave LOCK too little time after a release

The relock runs held each N for 80 REF cycles (2.5 µs). The hold before the release took 0.47 µs
(model, a relock run on the committed tt card), so LOCK had 2.03 µs from the release to the next
hop. A LOCK that has not risen by then is printed as that interval, a lower bound, and a hold only
a cycle or two longer would make that bound less than the 2 µs limit of the row, so that a LOCK
that never rose would pass.

Fix: each N is held 96 cycles (3 µs), which leaves about 2.5 µs after the release. The four relock
runs grow from 8.07 to 9.07 µs each, and relock_up_us and relock_down_us are read over the
longer stays.
