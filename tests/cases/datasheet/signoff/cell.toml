kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[cell]]
name = "dco"
schematic = "circuits/dco.sp"
layout = "build/layout/dco.gds"
extracted = "build/layout/dco.spice"

[[bench]]
name = "ring"
command = "python3 benches/ring.py"
cell = "dco"

[[spec]]
name = "dco_fmax"
figure = "ring.fmax_mhz"
min = 480
unit = "MHz"
about = "highest band at its fastest fine code, the drawn oscillator cell alone with its extracted wiring"
