# Oscillator cell extraction for simulation
crashbackups stop
drc off

# read the drawn cell flat, keeping the PCells' layers
gds readonly true
gds flatten true
gds read $::env(DCO_GDS)
load dco

# take the port order from the schematic
readspice $::env(DCO_SCHEMATIC)

# Capacitance only. Parallel fingers merge into one device with M, and each node's junction
# area is shared among its devices, so a merged device carries its own fingers' share.
extract do local
extract no resistance
extract do aliases
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice resistor tee on
ext2spice format ngspice
ext2spice -d -o $::env(DCO_SPICE)
quit -noprompt
