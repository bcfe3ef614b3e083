include = "signoff/sheet.limits.toml"

[[cell]]
name = "dco"
schematic = "circuits/dco.sp"
layout = "build/layout/dco.gds"
extracted = "build/layout/dco.spice"

[[cell]]
name = "dcc"
schematic = "circuits/dcc.sp"

[[bench]]
name = "osc"
command = "python3 benches/osc.py"
cell = ["dco", "bias"]

[[bench]]
name = "duty"
command = "python3 benches/duty.py"
cell = ["dcc", "bias"]

[[bench]]
name = "model"
command = "python3 benches/model.py"
cell = ["bias", "dco"]

[[bench]]
name = "loop"
command = "python3 benches/loop.py"
cell = ["bias", "dco", "dcc"]

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "the logic runs in Verilator around the behavioural loop"
