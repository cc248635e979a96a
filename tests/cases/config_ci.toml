# The CI sample of the embedded default run (guardbandwatch/default_run.toml), which the tests run
# (tests/conftest.py): every cell, supply and view of the default, but the extracted library holds
# only the two cells the kit gate judges there (inv_1, nand2_1); LVS still runs on all
# five cells with a kit layout. The main job runs them all. Kept equal to the default otherwise:
# tests/test_cli.py checks it.
corner = "tt"                 # model corner of the kit's combined sky130.lib.spice
library_prefix = "gbw"        # our Liberty names: gbw__tt_025C_1v80 ...
reference_corner = "tt"       # the kit sky130_fd_sc_hd Liberty we compare against
ranged_like = "sky130_fd_sc_hd__inv_1"   # the kit cell whose index density (points, step ratio,
#                                          refined by midpoints) a cell without kit_cell follows

[simulator]
# .options of every deck; empty = ngspice defaults (reltol 1e-3, gmin 1e-12, trap). Names are
# checked against the ngspice manual's list (config.NGSPICE_OPTIONS): ngspice itself would
# silently ignore a misspelt one.
options = {}

[simulator.low_supply]        # as the default's: below 0.55 V, gmin where the result no longer moves
below_v = 0.55
options = {gmin = 1e-18, abstol = 1e-18}

# Our cells (guardbandwatch/cells/). kit_cell: the kit cell it is sized as - its sizes, area and
# layout, and the tables we compare against. A cell without one (no kit counterpart) has no layout
# and gets a fanout-ranged index at every supply; its area is estimated from area_like's (the kit
# cell's LEF area per device x our device count), or, without area_like, it has none and is
# written dont_use (ABC would take a missing area as 1 and prefer it).
[[cells]]
netlist = "../../guardbandwatch/cells/gbw_inv_1.spice"     # relative to this file's folder
kit_cell = "sky130_fd_sc_hd__inv_1"

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_inv_2.spice"
kit_cell = "sky130_fd_sc_hd__inv_2"

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_nand2_1.spice"
kit_cell = "sky130_fd_sc_hd__nand2_1"

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_nor2_1.spice"
kit_cell = "sky130_fd_sc_hd__nor2_1"

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_and4_1.spice"
kit_cell = "sky130_fd_sc_hd__and4_1"

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_stbuf_1.spice"   # Schmitt-trigger buffer: no kit counterpart
area_like = "sky130_fd_sc_hd__buf_1"  # ABC needs a buffer it may use: the only one we have

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_inv_1_xt.spice"  # inv_1, every NMOS x2 in W and L: no kit counterpart, dont_use

[[cells]]
netlist = "../../guardbandwatch/cells/gbw_nand2_1_xt.spice"

# One Liberty per (corner, supply, temperature[, view]).
[[libraries]]
vdd_v = 1.80
temp_c = 25
index = "kit"                 # the kit cell's own points plus their geometric midpoints (13x13)
fanout = [1, 16]              # ... for the cells without a kit counterpart: fanout-ranged

[[libraries]]
vdd_v = 0.40
temp_c = 25
index = "fanout"              # cover output slews and loads of the cell driving 1..16 copies
fanout = [1, 16]

# The default's two lowest steps, on the inverter, the NAND2 and the Schmitt buffer
[[libraries]]
vdd_v = 0.15
temp_c = 25
index = "fanout"
fanout = [1, 16]
cells = ["gbw_inv_1", "gbw_nand2_1", "gbw_stbuf_1"]

[[libraries]]
vdd_v = "vmin"
temp_c = 25
index = "fanout"
fanout = [1, 16]
cells = ["gbw_inv_1", "gbw_nand2_1", "gbw_stbuf_1"]

[[libraries]]
vdd_v = 1.80
temp_c = 25
index = "kit"
view = "extracted"            # the kit layout, Magic-extracted with C parasitics, LVS-clean
cells = ["gbw_inv_1", "gbw_nand2_1"]

# The devices stage (guardbandwatch/devices/): every distinct device (model, W, L) of the cells,
# Id-Vg and Id-Vd swept at the kit's nominal supply, EKV (1.1) fitted per Vds and played back.
[devices]
temps_c = [27]                # every device (the chapter's temperature, "Subthreshold MOS for Ultra-Low Power")

[[devices.temperatures]]      # inv_1's NMOS also at the mission's extremes: outside -40..125 C the
cell = "gbw_inv_1"            # kit's models extrapolate, and the reports say so
device = "XMN"
temps_c = [-55, 27, 150]

# The kit comparison with both model sets on the two cells the kit gate judges; their layout factors
[kit_compare]
model_sets = ["combined", "ngspice"]
cells = ["gbw_inv_1", "gbw_nand2_1"]
factor_cells = ["gbw_inv_1", "gbw_nand2_1"]

# The Vmin stage on the same three cells: tt, and the corner and the temperature that set the
# worst Vmin in the main job
[vmin]
temp_c = 27
corners = ["tt", "fs"]
temps_c = [27, 150]
cells = ["gbw_inv_1", "gbw_nand2_1", "gbw_stbuf_1"]

# Option sensitivity on the inverter: reltol, gmin and the low-supply gmin a decade lower (the
# main job: every cell, every change; gear and the halved step are the costliest and move the
# inverter within tolerance)
[sensitivity]
changes = ["simulator.options.reltol=1e-4", "simulator.options.gmin=1e-15",
           "simulator.low_supply.options.gmin=1e-19"]
cells = ["gbw_inv_1"]
supplies = [1.80, 0.40, 0.15, "vmin"]
