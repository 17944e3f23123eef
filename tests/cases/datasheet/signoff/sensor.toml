# Datasheet test configuration
include = "signoff/sensor.limits.toml"

[library]
cells = ["wts_sense", "wts_vco"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "wts_sense"
layout = "build/layout/wts_sense.gds"

[[bench]]
name = "transfer"
deck = "benches/transfer.sp"

[[bench]]
name = "spread"
command = "python3 benches/spread.py"
cell = ["wts_sense", "wts_vco"]

[[bench]]
name = "supply"
deck = "benches/supply.sp"

[[bench]]
name = "logic"
command = "make -s logic"
no_corners = "RTL with no delays"

[[spec]]
name = "stale_valid"
figure = "logic.stale_valid_errors"
max = 0
unit = "errors"
corners = ["tt"]
about = "stale valid errors of the logic bench"
