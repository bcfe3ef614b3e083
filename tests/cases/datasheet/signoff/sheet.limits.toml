# Rows of a small configuration for the datasheet's tests
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.14
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.26
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "band_low"
figure = "osc.fmin_mhz"
max = 256
unit = "MHz"
about = "lowest band at its slowest fine code, transistors"

[[spec]]
name = "duty"
figure = "duty.duty_pct"
min = 47
max = 53
unit = "%"
about = "duty farthest from 50 % of the 256 and 480 MHz runs, transistors"

[[spec]]
name = "duty_mismatch"
figure = "duty.duty_pct"
min = 47
max = 53
unit = "%"
samples = 3
about = "as duty, every sample of a fixed-seed mismatch run, transistors"

[[spec]]
name = "bandwidth_n8"
figure = "model.bw_n8_mhz"
min = 1
max = 3
unit = "MHz"
about = "closed-loop -3 dB bandwidth at N=8, model"

[[spec]]
name = "random_jitter"
figure = "model.rj_ps"
max = 15
unit = "ps"
corners = ["tt"]
about = "10 kHz to 16 MHz at 480 MHz: an estimate from .noise and the ring's impulse sensitivity, model"

[[spec]]
name = "model_agreement"
figure = "loop.model_error_pct"
max = 20
unit = "%"
about = "largest difference of model and transistor phase-step responses, in % of the step"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "failed checks of the self-checking bench, Verilator"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "worst setup slack of the routed logic at the kit's slow and fast corners"

[[spec]]
name = "area_dco"
figure = "dco.area_um2"
stretch = true
unit = "um2"
about = "drawn area of the oscillator cell (ring, DCR, replica, injection devices), reported"
