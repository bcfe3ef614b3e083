# Loop model: a register write lost between two others

The first model deck wrote the start-up registers on consecutive REF edges, and the N = 15 run
came up in band 0 with fine code 0 instead of the preloaded entry. doorail/cosim.py's
register_sources ends one write's REG_WE and starts the next one's at times that differ only by
rounding, so the PWL dropped REG_WE for the second write (PRELOAD_CODE) and the commit that
followed wrote an empty code. The deck builder now puts each write on every other REF edge, so
REG_WE falls between writes, and the model run's entry reads back as preloaded.
