# Logic: register writes outside their fields are taken

At the end of the neighbouring hops, writes that break a field's rule are made and each register is
read back through RDATA. N = 5 and N = 16 are refused and raise REFUSED, and N = 8 clears it. A
GEARS write with the hop gear above the acquisition gear is taken (GEARS reads 0x848d before and
0xc484 after), as are ACSC_RESET 0 (12 before, 0 after), an IP write with bit 6 set (the N = 15
code reads 11 before and 12 after) and a write to STATUS, and none of them raises REFUSED (model,
logic bench run neighbours on the tt card, logic of c8d45c4).

Cause: the register block checks only N. Fix: it refuses every write outside a field's rule, and
every write to a read-only address, and flags it on REFUSED. Until it does, the case
n_outside_range fails.
