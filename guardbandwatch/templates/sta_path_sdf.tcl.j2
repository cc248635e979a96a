# OpenSTA, fresh session: the path {{ top }} with the SDF written by sta_path.tcl (read_sdf), so
# every cell and net delay is the SDF's, not a Liberty lookup (rendered by
# guardbandwatch.signoff.sta_path). Run: sta -no_init -no_splash -exit <this file>
# Same Liberty, netlist and SDC as sta_path.tcl; prints the same GBW_PATH / GBW_PIN lines.
if {[catch {
    read_liberty {{ lib | tcl }}
    read_verilog {{ verilog | tcl }}
    link_design {{ top }}
    read_sdc {{ sdc | tcl }}
    read_sdf {{ sdf | tcl }}
    set_cmd_units -time fs -capacitance fF
    puts "GBW_UNITS [sta::unit_scale time] [sta::unit_scale capacitance]"
{% include "sta_path_body.tcl.j2" %}
    report_annotated_delay -report_annotated
} err]} {
    puts "GBW_STA_ERROR: $err"
    exit 2
}
puts "GBW_STA_DONE"
exit 0
