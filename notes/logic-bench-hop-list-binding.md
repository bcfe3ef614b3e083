# Logic bench: the neighbouring hops were judged on another run's hops

Once the close-hops case was added, the neighbouring-hops case failed with DIVP reading 11 after
the hop to 15 at 6 us and 2564 ps 2 us after it (model, logic bench run of the neighbours and
close_hops runs on the tt card). Those were the times of the close-hops run, hops between 8 and
15 every 4 us from 6 us. The neighbours check is a lambda that reads the local list `hops` of
`Bench.runs` only when it is called, after every run is built, and the close-hops case had bound
`hops` again to its own list.

Fix: the close-hops case keeps its hop list, supply move and read-backs under names of its own and
passes them to its check as default arguments, which are bound when the case is built. The
neighbouring hops then read 46 ps again, as before the new cases.
