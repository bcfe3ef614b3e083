# Fine span did not track the band rows over corners

The first DCR had band rows of wide L=0.26u PMOS and a fine array of narrow (W=0.15u) long-L cells in four cumulative tiers.
At tt the osc bench (schematic) gave 23 % least overlap, but at ss it gave 6.7 %: the fine spans shrank against the band steps.
A DC run of one fine cell against a wide row device showed the cause: the cell's conductance relative to the row falls by 14 to 18 % at ss and 125 °C and rises by 11 % at ff and −40 °C, because narrow devices and the minimum-length switch shift with the corner unlike the wide short rows, and a longer row L does not fix it.
The base, the band rows and the replica are now built of the same cell as the fine array (a W=0.15u L=0.13u switch and a W=0.15u L=2u resistor), so the ratio of fine span to band step holds at every corner.
The fine array became eight tiers, each serving two bands alone through a kit gate decode, so each tier's span is about 0.2 of its first band's conductance; this widens the range by about 30 % for the same overlap and keeps R_replica/R_DCR within ±9.3 %.
