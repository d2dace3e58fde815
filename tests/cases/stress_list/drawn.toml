# Stress list case: one drawn cell
[library]
cells = ["drawn_core", "plain_pass"]

[[cell]]
name = "drawn_core"
layout = "build/gds/drawn_core.gds"

[[bench]]
name = "dc"
deck = "benches/dc.spice"
