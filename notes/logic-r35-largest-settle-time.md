# Logic: a settle time of 255 never enabled the clock

In the logic bench case largest_settle_time, START_TIMES is written with a settle field of 255.
On a scratch copy of the logic of 52c1f0e with the repair taken out, CLK_EN never rose in the
9.8 µs run, while DCC_EN rose at its start (model, tt card). With the repair CLK_EN rises 256
cycles after DCC_EN.

Cause: the 8-bit settle count had to exceed the field before CLK_EN rose, which it never does for
255.

Fix: the count is nine bits wide.
