# ---------------------------------------------------------------------------
# krill.toml  Configuration of the datasheet test case
# ---------------------------------------------------------------------------

include = "signoff/krill.limits.toml"

[[fault]]
patch = "faults/footer_pins.patch"
fails = "spec:hold_snm"
