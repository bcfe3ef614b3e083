# Divider bench: supply value read as a node voltage

The first version of the level shifter and divider bench printed its power figures as a long list of numbers instead of one value (tt, 480 MHz, N = 8 and 15, schematic). The deck passed the supply voltage into its control section with `.csparam vdd`, but after the transient `vdd` names the node voltage of the supply net, so `-vdd*i_ls` became a whole waveform. The measured currents themselves were right (165 µA into the level shifter, 59 µA into the divider at N = 8). The fix is a name that no net uses (`supply`). The same bench run then printed one power figure each, 0.199 mW for the level shifter and 0.071 mW for the divider at N = 8.
