# Rows of the datasheet tests, in the form of a signoff configuration

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ss_hot"

[[corner]]
name = "ff_cold"

[[spec]]
name = "monotonic"
figure = "steps.min_step_deg"
min = 0
unit = "deg"
about = "smallest phase step over the stepped codes"

[[spec]]
name = "function_corners"
figure = "steps.error_max_deg"
max = 4
unit = "deg"
about = "phase error against the linear law over the stepped codes"

[[spec]]
name = "linearity"
figure = "model.error_max_deg"
max = 4
samples = 8
corners = ["tt", "ss_cold", "ss_hot", "ff_cold"]
unit = "deg"
about = "phase error over all 256 codes with mismatch (model)"

[[spec]]
name = "duty_mismatch"
figure = "duty.deviation_max_pct"
max = 3
samples = 8
corners = ["tt"]
unit = "%"
about = "largest distance of the duty cycle from 50% with mismatch"

[[spec]]
name = "cmfb_margin"
figure = "cmfb.phase_margin_deg"
min = 45
unit = "deg"
about = "phase margin of the common-mode feedback loop"

[[spec]]
name = "segment_order"
figure = "steps.step_3_4_deg"
min = 0.7
max = 2.1
unit = "deg"
about = "phase step from code 3 to code 4"

[[spec]]
name = "summing_lag"
figure = "summing_node.summing_lag_30mhz_ps"
stretch = true
corners = ["ss_cold", "ss_hot"]
unit = "ps"
about = "phase delay to the summing node at 30 MHz"
