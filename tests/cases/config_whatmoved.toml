# The one-change runs of the provenance tests (tests/test_whatmoved_runs.py): the inverter on one
# 1.80 V library, the kit cell's own index and its midpoints (one ngspice deck, netlist view only).
# Each test runs it with one `--set` change and names what moved, and why.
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
