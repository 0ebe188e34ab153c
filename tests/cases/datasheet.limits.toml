# Datasheet test limits

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 125

[[spec]]
name = "trim_code0"
figure = "trim.f_code0_mhz"
max = 0.95
unit = "MHz"
about = "frequency at trim code 0 (transistors, extracted core)"

[[spec]]
name = "loop_phase_margin"
figure = "loop.phase_margin_deg"
min = 45
unit = "deg"
about = "converter loop phase margin (transistors)"

[[spec]]
name = "loop_phase_margin_stretch"
figure = "loop.phase_margin_deg"
min = 60
unit = "deg"
stretch = true
about = "stretch goal for the phase margin"

[[spec]]
name = "comparator_mismatch"
figure = "mismatch.mean_error_pct"
max = 0.1
unit = "%"
samples = 3
corners = ["tt"]
about = "frequency error from comparator mismatch (transistors)"

[[spec]]
name = "period_jitter"
figure = "jitter.period_jitter_ns"
max = 1.0
unit = "ns rms"
about = "period jitter, an estimate from .noise runs (schematic)"

[[spec]]
name = "supply_current"
figure = "current.idd_ua"
max = 80
unit = "uA"
corners = ["tt"]
about = "average supply current (transistors)"

[[spec]]
name = "model_agreement"
figure = "model.agreement_pct"
max = 0.5
unit = "%"
about = "real-number model against the transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "failed checks in the calibration engine's self-checking bench"

[[spec]]
name = "flow_setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "worst setup slack of the routed calibration engine"
