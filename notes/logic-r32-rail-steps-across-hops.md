# Logic: close hops that each railed once ended in CAL_FAIL

In the logic bench case close_hops_each_railing_once, N = 15 starts from an entry 60 codes above
the bottom of band 5, where its code lies in band 4, and hops to N = 8 and back twice, each stay
shorter than a LOCK. Each stay at N = 15 walks to the rail and steps to band 4 once. On a scratch
copy of the logic of 52c1f0e with the repair taken out, the first two stays stepped at 2.89 and
5.76 µs and the third raised CAL_FAIL at 8.92 µs instead of stepping (model, tt card). With the
repair the three stays step at 2.89, 5.76 and 8.98 µs and CAL_FAIL never rises.

Cause: the count of rail steps was cleared only at the end of a search, at a loss of lock and at
LOCK, so the steps of separate relocks added up, and after a CAL_FAIL the next relock failed at
its first rail.

Fix: every entry load and every hop out of CAL_FAIL clears the count.
