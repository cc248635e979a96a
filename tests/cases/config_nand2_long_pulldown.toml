# A planted fault: the bench run on gbw_nand2_1 with one pull-down NMOS twice as long
# (gbw_nand2_1_long_pulldown.spice, same subckt name, its layout's device parameters written in),
# the default's 1.80 V netlist library only: its rows compare with the default run's gbw_nand2_1
# rows of gbw__tt_025C_1v80.
corner = "tt"
library_prefix = "gbw"
reference_corner = "tt"
ranged_like = "sky130_fd_sc_hd__inv_1"

[[cells]]
netlist = "gbw_nand2_1_long_pulldown.spice"
kit_cell = "sky130_fd_sc_hd__nand2_1"
device_params = "netlist"     # as written: the kit layout (L 0.15) would fail LVS, as it must

[[libraries]]
vdd_v = 1.80
temp_c = 25
index = "kit"
