# Bad input: an extracted library, but no cell has a kit_cell (no kit layout to extract).
corner = "tt"
library_prefix = "gbw"
reference_corner = "tt"
ranged_like = "sky130_fd_sc_hd__inv_1"

[simulator]
options = {}

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_inv_1_xt.spice"

[[libraries]]
vdd_v = 1.80
temp_c = 25
index = "kit"
view = "extracted"
