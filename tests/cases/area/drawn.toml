# Configuration for the area tests: cap_leaf is drawn, the other leaves are estimated
[models]
no_liberty = "area test case"

[library]
cells = ["bias_leaf", "input_leaf", "amp_leaf", "cap_leaf"]
netlist = "tests/cases/area/netlist/{cell}.spice"

[[cell]]
name = "cap_leaf"
layout = "build/layout/cap_leaf.gds"
netlist = ""
parasitics = "c"
