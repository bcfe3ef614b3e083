# CI cost: detailed routing of the logic

Detailed routing took 1,788 of the flow's 2,303 CPU-s on this machine (f8404cc, one core). Its
first pass left 5,043 violations, mostly Metal2 shorts and spacing where the cells' pins are
reached, and the next passes left 1,573, 1,309 and 23. The antenna repair after routing then
rerouted twice.

Cause: most of the first pass's violations are Metal2 shorts and spacing, and each later pass
that mends them costs 5 to 6 CPU-minutes. Only detailed placement padded the cells, so global
placement's clusters came to it tight.

Fix: the cells are padded by one site in global placement too
(`CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1`). The padded setting ran the whole flow once on one core
of the same machine, through the stock flow's make with the project's `flow/config.mk`, beside a
run of f8404cc. The via setting ran detailed routing alone on f8404cc's global route, and the
runs with two sites of padding and on the platform's tracks were stopped once they fell behind:

| setting | violations after passes 0 to 3 | detailed routing | whole flow |
|---|---|---|---|
| f8404cc (detailed placement padded only) | 5,043; 1,573; 1,309; 23; then two antenna reroutes | 1,788 CPU-s | 38.4 CPU-minutes |
| padded in global placement as well | 4,803; 1,009; 740; 11; then one antenna reroute | 1,354 CPU-s | 31.5 CPU-minutes |
| padded by two sites in global placement | 4,784; 1,233 (746 CPU-s for passes 0 and 1, against 688 with one site); stopped | | |
| vias inside pins on Metal1 only (`VIA_IN_PIN_MIN_LAYER`, `VIA_IN_PIN_MAX_LAYER`) | stopped: no access point for the A pin of sg13g2_nand4_1 | 3 CPU-s | |
| the platform's own tracks | pin access alone took 530 CPU-s, and pass 0 stood at 3,597 violations at 60 %; stopped | | |

The flow's figures move as follows, each row still met:

| figure | f8404cc | padded in global placement |
|---|---|---|
| worst setup slack, slow / fast | 5.710 / 6.427 ns | 5.856 / 6.427 ns |
| worst hold slack, slow / fast | 0.312 / 0.095 ns | 0.249 / 0.058 ns |
| DRC, antenna violations, unrouted nets | 0, 0, 0 | 0, 0, 0 |
| cell area | 261,989 µm² | 262,268 µm² |
| power at the typical corner | 5.234 mW | 5.257 mW |

The flow bench at 109244f (`signoff sim signoff/doorail.toml flow`, two cores, beside another
run on the third) printed the same figures in 36.08 CPU-minutes, its detailed routing 1,451 CPU-s
on two threads. The core area stays 0.76 mm², because the utilisation sets it. The run of f8404cc here printed
the same figures as the clean-clone `.ci/run` of 77968e2, so the flow gives one answer for one
setting, and the differences above come from the padding. The hold slack at the fast corner, the
tightest figure, lost 37 ps and keeps 58 ps.

With the logic repaired for R31 to R35 (cb96595) the flow bench read, on one machine on two cores,
detailed routing 1,660 CPU-s with the old padding and 1,436 CPU-s with the cells padded in global
placement as well, with violations after the passes of 4,678; 1,410; 1,255 against 4,913; 1,235;
1,036. The whole bench took 37.2 CPU-minutes both times, because the machine's other load
differed between the runs. With the padding it reads setup 5.826 / 6.414 ns, hold 0.265 / 0.080
ns (slow / fast), area 252,655 µm² and 5.27 mW, every flow row met; without it, hold 0.212 /
0.059 ns.
