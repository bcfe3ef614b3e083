# Flow: detailed routing costs more than the rest of the flow together

At 45 % core utilisation and a placement density of 0.60, the detailed router spent 30
CPU-minutes on its first two passes (6,438 and then 2,897 violations, mostly Metal2 shorts and
spacing) and was stopped. The logic maps to about 19,500 nets and 260,000 um2 of cells, 1,134 of
them flip-flops, so each pass over the whole block is long.

Cause: the size of the logic, with thousands of violations to repair in the first passes.
Spreading the cells lowers the cost of each pass by about a quarter and was kept. Each setting
was run once through the whole flow on 2 cores:

| core utilisation, placement density | passes 0, 1, 2: violations and CPU-minutes | detailed routing | whole flow | core area |
|---|---|---|---|---|
| 45 %, 0.60 | 6,438 (13); 2,897 (14) | stopped | | 0.51 mm2 |
| 40 %, 0.50, one site of padding | 5,470 (9.6); 1,887 (8.3) | 33.6 CPU-minutes | 43.8 CPU-minutes | 0.58 mm2 |
| 30 %, 0.40, one site of padding | 5,043 (7.0); 1,573 (6.6); 1,309 (6.0) | 30.2 CPU-minutes | 39.6 CPU-minutes | 0.76 mm2 |

The flow keeps 30 % and 0.40. In that run about 6.5 of the 30 CPU-minutes went to the antenna
repair after routing, which rerouted twice. The rest follows the size of the logic: before
mapping, the code table (7,700 generic cells) and the sequencer (5,100) hold most of its 16,400.
