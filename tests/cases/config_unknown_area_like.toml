# Bad input: area_like names a kit cell the kit does not have (buf_l, letter l for digit 1).
corner = "tt"
library_prefix = "gbw"
reference_corner = "tt"
ranged_like = "sky130_fd_sc_hd__inv_1"

[simulator]
options = {}

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_stbuf_1.spice"
area_like = "sky130_fd_sc_hd__buf_l"

[[libraries]]
vdd_v = 1.80
temp_c = 25
index = "kit"
fanout = [1, 16]
