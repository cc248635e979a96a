# OpenSTA: chain of {{ stages }} {{ cell }} ({{ in_pin }} -> {{ out_pin }})
# (rendered by guardbandwatch.signoff). Run: sta -no_init -no_splash -exit <this file>
# Command units are fs and fF. No wire load, no parasitics: each internal net is
# loaded by the next stage's Liberty pin capacitance only, the output port by set_load.
# Per input edge and output edge it prints
#   GBW_CHAIN <in rise|fall> <out rise|fall> <arrival at gbw_out>
if {[catch {
    read_liberty {{ lib | tcl }}
    read_verilog {{ netlist | tcl }}
    link_design gbw_top
    set_cmd_units -time fs -capacitance fF
    puts "GBW_UNITS [sta::unit_scale time] [sta::unit_scale capacitance]"
{% for p, v in side_inputs %}
    set_case_analysis {{ v }} [get_ports gbw_tie_{{ p }}]
    # Without this, an output pin's slew is the worst over all its arcs, the
    # side input's arcs included, even with the side input constant.
    set_disable_timing -from {{ p | tcl }} -to {{ out_pin | tcl }} [get_cells u*]
{% endfor %}
    set_input_transition {{ slew_fs }} [get_ports gbw_in]
    set_load -pin_load {{ load_ff }} [get_ports gbw_out]
    foreach in_rf {rise fall} {
        foreach out_rf {rise fall} {
            set ends [find_timing_paths -${in_rf}_from [get_ports gbw_in] -${out_rf}_to [get_ports gbw_out] -unconstrained -path_delay max]
            if {[llength $ends] > 0} {
                puts "GBW_CHAIN $in_rf $out_rf [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]"
            }
        }
    }
    report_checks -from [get_ports gbw_in] -to [get_ports gbw_out] -unconstrained -fields {slew cap} -digits 3
} err]} {
    puts "GBW_STA_ERROR: $err"
    exit 2
}
puts "GBW_STA_DONE"
exit 0
