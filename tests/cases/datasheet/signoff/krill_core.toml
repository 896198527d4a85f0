# ---------------------------------------------------------------------------
# krill_core.toml  Core configuration of the datasheet test case
# ---------------------------------------------------------------------------

kind = "analog"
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
name = "core_write_time"
figure = "core.t_write_ns"
max = 2
unit = "ns"
about = "Write time of the far and near cells"

[[fault]]
patch = "faults/open_contact.patch"
fails = "lvs"
