# Bad input: no ranged_like (required: the kit cell whose index density a cell without kit_cell follows).
corner = "tt"
library_prefix = "gbw"
reference_corner = "tt"

[simulator]
options = {}

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_inv_1.spice"
kit_cell = "sky130_fd_sc_hd__inv_1"

[[libraries]]
vdd_v = 1.80
temp_c = 25
index = "kit"
