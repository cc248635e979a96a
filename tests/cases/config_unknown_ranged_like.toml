# Bad input: ranged_like names a kit cell the kit does not have (inv_l, letter l for digit 1).
corner = "tt"
library_prefix = "gbw"
reference_corner = "tt"
ranged_like = "sky130_fd_sc_hd__inv_l"

[simulator]
options = {}

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_inv_1.spice"
kit_cell = "sky130_fd_sc_hd__inv_1"

[[libraries]]
vdd_v = 1.80
temp_c = 25
index = "kit"
