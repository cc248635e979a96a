# Bad input: a cell without kit_cell (fanout-ranged at every supply) on a kit-index netlist library
# that gives no fanout range.
corner = "tt"
library_prefix = "gbw"
reference_corner = "tt"
ranged_like = "sky130_fd_sc_hd__inv_1"

[simulator]
options = {}

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_inv_1.spice"
kit_cell = "sky130_fd_sc_hd__inv_1"

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_stbuf_1.spice"
area_like = "sky130_fd_sc_hd__buf_1"

[[libraries]]
vdd_v = 1.80
temp_c = 25
index = "kit"
