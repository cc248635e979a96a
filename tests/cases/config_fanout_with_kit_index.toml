# Bad input: fanout on a kit-index library where every cell has a kit_cell (nothing is fanout-ranged).
corner = "tt"
library_prefix = "gbw"
reference_corner = "tt"
ranged_like = "sky130_fd_sc_hd__inv_1"

[simulator]
options = {}

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_inv_1.spice"
kit_cell = "sky130_fd_sc_hd__inv_1"

[[libraries]]
vdd_v = 1.80
temp_c = 25
index = "kit"
fanout = [1, 16]
