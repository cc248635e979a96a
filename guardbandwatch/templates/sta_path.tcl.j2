# OpenSTA: timing path {{ top }} ({{ stages | length }} stages) with its committed SDC, and its SDF
# (rendered by guardbandwatch.signoff.sta_path). Run: sta -no_init -no_splash -exit <this file>
# The SDC is read in the Liberty's units (OpenSTA's command units are the first Liberty's; the
# SDC's set_units only checks them); after it, command units are set to fs and fF for what
# this script prints. No wire load, no parasitics: each internal net is loaded by the next
# stage's Liberty pin capacitance, the output port by the SDC's set_load.
# Per input edge and output edge it prints
#   GBW_PATH <in rise|fall> <out rise|fall> <arrival at {{ out_port }}>
#   GBW_PIN <in rise|fall> <out rise|fall> <instance/pin> <rise|fall at that pin> <arrival>
if {[catch {
    read_liberty {{ lib | tcl }}
    read_verilog {{ verilog | tcl }}
    link_design {{ top }}
    read_sdc {{ sdc | tcl }}
    set_cmd_units -time fs -capacitance fF
    puts "GBW_UNITS [sta::unit_scale time] [sta::unit_scale capacitance]"
{% include "sta_path_body.tcl.j2" %}
    # The path's SDF: every value to 6 digits after the point, in the Liberty's time unit
    # (ns: 1 fs resolution, far below the 0.1 % round-trip bound, tolerances.toml [gates.sdf]).
    write_sdf -digits 6 -no_timestamp -no_version {{ sdf | tcl }}
} err]} {
    puts "GBW_STA_ERROR: $err"
    exit 2
}
puts "GBW_STA_DONE"
exit 0
