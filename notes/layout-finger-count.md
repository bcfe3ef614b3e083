# Drawn cell: Magic's netlist has a device for every finger

The DCR and replica are about 4,000 PMOS fingers of W 0.15 um and L 2.6 um, drawn as
multi-finger PCells. Magic's extraction, the one that signoff checks, lists every finger as its
own device: the DCR array alone came out as 3,997 transistors (W 0.15 um units), against 48 in the schematic (where
`m` multiplies one device). Every bench simulates the dco, so the extracted cell would have cost
tens of times the schematic's device evaluations, far past CI's time.

The fix is the project's own extraction, `layout/extract.tcl`, run by `make layout-view`. It is
Magic with the kit's set-up, capacitance only as signoff's, with `ext2spice merge aggressive`,
which folds parallel fingers into one device with M, and `-d`, which shares each node's junction
area among its devices. Without `-d` a merged device took its whole node's area and, with M, the
DCR's drain junction came out 200 times too large. The DCR array's netlist went from 3,997
devices to 48, the schematic's count. signoff takes the netlist through the dco's `extracted`
key, matches it against the schematic, and compares its capacitance with its own extraction.
