# A run whose simulation fails: the netlist's NMOS model is not in the kit (exit 3). No kit_cell:
# with one, its LVS against the kit layout would stop it before any simulation.
corner = "tt"
library_prefix = "gbw"
reference_corner = "tt"
ranged_like = "sky130_fd_sc_hd__inv_1"

[simulator]
options = {}

[[cells]]
netlist = "inv_nosuch_model.spice"

[[libraries]]
vdd_v = 1.80
temp_c = 25
index = "fanout"
fanout = [1, 4]

