# Bad input: area_like on a cell with kit_cell (the kit layout gives its area).
corner = "tt"
library_prefix = "gbw"
reference_corner = "tt"
ranged_like = "sky130_fd_sc_hd__inv_1"

[simulator]
options = {}

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_inv_1.spice"
kit_cell = "sky130_fd_sc_hd__inv_1"
area_like = "sky130_fd_sc_hd__inv_1"

[[libraries]]
vdd_v = 1.80
temp_c = 25
index = "kit"
