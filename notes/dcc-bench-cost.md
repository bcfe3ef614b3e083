# Duty bench: cost of a run

A duty bench run costs 3.3 to 4.2 CPU-minutes against an aim of 1.5. Nearly all of it is transient analysis of four decks, and 90 % of that is the loading of the 128 PSP instances (ngspice `rusage` on a 0.1 us stretch of the 480 MHz deck at tt). The time points are spread evenly over a run, at about 32 per ns at 480 MHz and 18 per ns at 256 MHz, with 3.7 Newton iterations per point. The cost therefore follows the number of clock periods simulated, and the two 480 MHz rail runs take about two thirds of it.

The following were tried on the decks at tt (schematic, scratch runs beside the bench). A change was kept only if every run's duty stayed within 0.1 % of the bench's own figure.

| change | saving | duty moved by | kept |
|---|---|---|---|
| maximum step of 1/25 period instead of 1/50 | 13 % of the iterations | 0.30 % (480 MHz, 42 % from high), 0.18 % (256 MHz, 58 % from low) | no |
| maximum step of 1/15 period | 15 % of the iterations | 0.30 % at OUT, 1.7 % at CK (480 MHz, 42 % from high) | no |
| clock source with no breakpoints (tanh of a sine, same 200 ohm and inverter) | 15 % of the iterations beyond the 1/25 step | 0.33 % (256 MHz from park), with 0.5 to 1 % of wobble over 24 periods | no |
| end a rail run at the first check where OUT's mean and VST hold still | rail runs end at 0.28 to 0.37 us | 0.18 % (480 MHz, 42 % from high) | no |
| end a rail run after two such checks in a row | 3 to 6 % of the time points | at most 0.03 % | yes |
| two decks side by side | none in CPU time, half the wall time | none | yes |

The early end cannot save more, because the duty still creeps by up to 0.25 % for 50 to 100 ns after it enters the 0.5 % settling band. At tt the 480 MHz run at 42 % from the high rail reads 50.18 % at 0.28 us and 49.96 % at 0.32 us.

Of the steps tried, 1/50 period is the coarsest that holds the duty within 0.1 %. At 1/100 the duty moves by only 0.02 % (480 MHz, 42 % from high) and 0.005 % (256 MHz, 58 % from low). The move at 1/25 is in the solution, not in the reading of it, because cubic and monotone cubic crossings through the same points read within 0.04 % of the linear ones.

The bench before and after these changes, run one after the other with `signoff sim` at each corner (schematic, runs base2_tt to base2_ff and new2_tt to new2_ff):

| corner | CPU minutes before / after | time points before / after | wall time before / after | duty before / after |
|---|---|---|---|---|
| tt | 3.28 / 3.78 | 41889 / 39620 | 197 / 116 s | 50.52 / 50.50 % |
| ss | 3.57 / 3.31 | 40605 / 39351 | 214 / 102 s | 51.66 / 51.66 % |
| ff | 4.13 / 4.18 | 44213 / 41484 | 249 / 135 s | 49.57 / 49.57 % |

Every run's duty moved by at most 0.03 %, and the settling figures by at most 2.1 ns. The CPU minutes vary with the load that other jobs put on the machine: the 480 MHz run at 58 % from the low rail took 69 CPU seconds run plainly and 49 with the early-stop pauses, to the same end and with about the same time points. The time points are the steadier measure of cost, and they fell by 3 to 6 %.

The aim needs fewer than half of the periods now simulated. The three rail runs settle in 0.2 to 0.33 us at ss, two of them at 480 MHz, and the park run must hold CKEN low for 0.32 us at ss. It is not reached without dropping a run or a start, so it stays open.
