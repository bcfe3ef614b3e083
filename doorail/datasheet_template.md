<!-- @GENERATED@ -->
# doorail clock generator

doorail is the clock generator of one tile of a many-tile accelerator on IHP SG13G2 at 1.2 V. It
is a hybrid ring PLL that makes 256 to 480 MHz in 32 MHz steps from a 32 MHz reference
(N = 8 to 15), and it drives the tile's clock tree (300 fF) through a duty-cycle corrector. It
relocks within microseconds at every voltage and frequency step of the tile, because it keeps the
band and fine code of each N in a table and reloads them at the hop.

The oscillator is a four-stage pseudo-differential ring on an internal supply (VDDI). VDDI is fed
from VDD through a digitally controlled resistor (DCR) of 16 bands and a 12-bit fine array. A
phase-frequency detector drives a proportional path, a current injected into VDDI with a
per-N magnitude ip(N), and a bang-bang sample of the same detector steps the digital integral
path at the reference rate. An analog closed-loop supply-noise compensation (ACSC) works against
a replica of the DCR and holds VDDI still against VDD noise. The logic (SystemVerilog, clocked by
the reference) holds the start-up sequencer, the band search, the lock detector, the code table
and the register block.

```
 REF 32 MHz -> refbuf -+------------------------------------------> logic (REF domain)
                       |       UPB/DN                                  | BANDB FINEB REPB IPB (active low)
                       v     +------------> P-path cells -+            | RSTB DIVP ACSC_RST/EN DCC_EN CLK_EN
                      pfd ---+                            v            |
                       ^     +-- BB (retimed in logic)   VDDI <-- DCR <-- VDD
                       |                                   |     ^
                   divider <-- lvlshift <-- ring (4 stages on VDDI)   VIC <-- acsc <-- replica DCR
                   (3 x 2/3)     |
                                 +--> dcc --> gate --> driver --> CLK_OUT (300 fF)
```

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.2 V ±5 % (1.14 to 1.26 V at every instant) |
| temperature | −40 to 125 °C |
| reference REF | 32 MHz |
| divide ratio N | 8 to 15 |
| output CLK_OUT | N × 32 MHz, 256 to 480 MHz |
| load on CLK_OUT | the tile's clock tree, 300 fF |

The figures in this datasheet are simulated at three corners of process, supply and
temperature. The resistors and capacitors of the PDK follow the corner.

@CORNERS@

## Pins

The IP is delivered as an analog top level (subcircuit `doorail`) and its logic (module
`doorail_logic`). The tile connects to these pins.

| pin | part | direction | function |
|---|---|---|---|
| VDD, VSS | analog top | supply | 1.2 V supply and ground of the whole IP |
| REF | analog top | input | 32 MHz reference, CMOS levels |
| CLK_OUT | analog top | output | tile clock, 50 % duty, starts and stops on whole pulses |
| rst_n | logic | input | asynchronous reset, active low |
| reg_we | logic | input | register write strobe, sampled on the rising edge of ref_clk |
| reg_addr[3:0] | logic | input | register address, for writes and reads |
| reg_data[15:0] | logic | input | register write data |
| reg_rdata[15:0] | logic | output | contents of the register at reg_addr, one ref_clk cycle later |
| lock | logic | output | LOCK: the loop is phase locked at the requested N |
| cal_fail | logic | output | CAL_FAIL: the reference lies outside every band |
| refused | logic | output | REFUSED: the last register write was out of range and changed nothing |

The logic and the analog top are wired to each other as follows. Every logic output reaches its
block through a kit buffer inside the analog top, so the routed logic drives a single gate on
each net.

| logic port | analog top pin | function |
|---|---|---|
| ref_clk | REFCLK (output) | buffered reference, the logic's clock |
| div | DIVCLK (output) | buffered divider output, for the logic's count windows |
| bb | BB (output) | bang-bang sample of the detector |
| bandb[14:0] | BANDB14 to BANDB0 | band rows, thermometer code, active low |
| fineb[11:0] | FINEB11 to FINEB0 | fine code, active low |
| repb[3:0] | REPB11 to REPB8 | the replica's held copy of the upper fine bits, active low |
| ipb[5:0] | IPB5 to IPB0 | proportional-path code ip(N), active low |
| rstb | RSTB | divider and detector hold, active low |
| div_p[2:0] | DIVP2 to DIVP0 | divide ratio N − 8 |
| acsc_rst, acsc_en | ACSC_RST, ACSC_EN | ACSC reset and enable |
| dcc_en, clk_en | DCC_EN, CLK_EN | corrector enable and output clock gate |
| bias_en | BIAS_EN | bias enable |

## Registers

The registers are written with reg_we, reg_addr and reg_data on a rising edge of ref_clk. A write
outside a field's range is refused. It changes nothing and sets REFUSED (STATUS bit 6), which
the next accepted write clears.

@REGISTERS@

Addresses 11 to 15 are read only. The defaults of ip(N) and of the climb thresholds serve at
every corner, so a normal start needs no write other than N_REQUEST and CONTROL.

## Operation

To start the IP, hold rst_n low until VDD is within its range and REF runs, then release it.
Write N (8 to 15) to N_REQUEST and then 0b111 to CONTROL. The sequencer brings up the bias, the
corrector and the ACSC, searches the band, acquires the fine code and asserts LOCK. CLK_OUT stays
low until the corrector has settled and then starts on a whole pulse. The cold-start figure in
the performance table is the time from the enable write to LOCK.

To change frequency, write the new N to N_REQUEST. The logic loads the table entry of that N,
holds the divider and detector, resets the ACSC where the band or the replica's copy changes, and
releases them on a reference edge. A second write of N that comes while the table is still being
moved by the last lock's drift waits until the entry of that N has been moved, up to ten
reference cycles.
CLK_OUT keeps running through the hop, and its frequency moves to the stored entry at once. LOCK
falls at the hop and rises again when the phase error has settled. While LOCK is high the table
follows supply and temperature drift, so you should let LOCK rise before the next hop.

A reference that lies outside every band sets CAL_FAIL, and the sequencer parks until N changes
or the enable is cleared. STATUS holds the sequencer state, the gear, the rail steps, REFUSED,
CAL_FAIL and LOCK, and LIVE_CODE holds the present band and fine code.

## Performance

Every figure below was simulated in the sign-off runs of @RUN@. The source column names the run
and says where the figure comes from:

- extracted: the drawn oscillator cell with the capacitance of its wiring, from the extraction of
  its layout, with the other blocks of the bench as schematics,
- schematic: transistors with junction areas and estimated wire loads,
- model: the behavioural loop fitted at that corner to the transistor blocks in the same bench,
  with the logic in the loop.

A row's value under a corner is the worst that the bench printed there. The status is the one
that the sign-off gave the row. Stretch rows are printed and gate nothing. A row marked "not
measured" has no figure in this run and is listed under open items.

@PERFORMANCE@

## Plots

### Tuning curves

@TUNING@

### Lock transient

@TRANSIENT@

### Phase noise

@NOISE@

The phase noise is an estimate from simulated device noise and the ring's impulse sensitivity,
because ngspice has no periodic noise analysis. The reference is taken as noiseless.

### Layout

@LAYOUT@

## Open items

The following items are not met or not built yet. Each one is printed by every sign-off run
until it is closed.

@OPEN@

## Integration

Connect CLK_OUT to the root of the tile's clock tree. The duty and pulse-width figures hold for a tree of 300 fF. The oscillator cell is the
only drawn block so far. The other analog blocks are hand-written schematics and must be drawn
before tape-out.

Synthesise, place and route the logic with the tile's standard cells. It runs on ref_clk
(31.25 ns), with bb sampled on ref_clk's falling edge, and a Gray-coded edge counter runs on div.
The constraints that the PDK's stock flow uses are in `flow/doorail_logic.sdc`: div is a clock of
its own, and the count crosses into the ref_clk domain under a bounded delay. The flow's slack,
routing and area are in the performance table. The power of the whole IP in that table is that of
the transistor blocks. The logic adds its own, which the flow estimates in the logic's section of
the README.

Supply VDD from the tile's 1.2 V rail. The ACSC rejects supply noise near 1 MHz, and slow supply
and temperature drift is followed by the integral path and the band steps while LOCK is high.
Drive REF from a clean 32 MHz source, because reference jitter inside the loop bandwidth passes
to CLK_OUT.

Your tile controller reaches the IP through the register port. A DVFS step is one write to
N_REQUEST. Wait for LOCK, or for the relock time in the performance table, before you rely on
the new frequency.
