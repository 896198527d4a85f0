# ---------------------------------------------------------------------------
# krill.limits.toml  Limits of the datasheet test case
# ---------------------------------------------------------------------------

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

[[spec]]
name = "checkerboard"
figure = "checker.bit_errors"
max = 0
unit = "bits"
about = "Checkerboard written to all 16 words reads back with no bit error"

[[spec]]
name = "half_select"
figure = "halfsel.dv_max_mv"
max = 150
unit = "mV"
samples = 3
about = "Largest storage-node move of any half-selected cell, 3 mismatch samples"

[[spec]]
name = "hold_snm"
figure = "snm.hold_snm_mv"
min = 200
unit = "mV"
samples = 3
corners = ["ss_cold"]
at = {temp = [-40, 85]}
reason = "hold margin at the slow corner alone"
about = "Hold noise margin, least of 3 mismatch samples, both temperature ends"

[[spec]]
name = "model_agreement"
figure = "model.access_error_pct"
max = 15
unit = "%"
about = "Real-number model against the extracted transistors on read access"
