# OpenSTA: one arc {{ cell }} {{ related_pin }} -> {{ pin }} at {{ points | length }} (slew, load) point(s)
# (rendered by guardbandwatch.signoff). Run: sta -no_init -no_splash -exit <this file>
# Command units are set to fs and fF: every value below, given or printed, is in
# those units whatever the Liberty's units are. No wire load, no parasitics: the
# output port's set_load is the only load. Per point and output edge it prints
#   GBW_ARC <point> <rise|fall> <path arrival> <edge delay property> <output pin slew>
# or GBW_NOPATH <point> <rise|fall> when OpenSTA has no path to that output edge.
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
    set_disable_timing -from {{ p | tcl }} -to {{ pin | tcl }} [get_cells u0]
{% endfor %}
    set edge [get_timing_edges -from [get_pins u0/{{ related_pin }}] -to [get_pins u0/{{ pin }}]]
    if {[llength $edge] != 1} {
        error "[llength $edge] timing edges from u0/{{ related_pin }} to u0/{{ pin }}, expected 1"
    }
    set out_pin [get_pins u0/{{ pin }}]
{% for pt in points %}
    set_input_transition {{ pt.slew_fs }} [get_ports gbw_in]
    set_load -pin_load {{ pt.load_ff }} [get_ports gbw_out]
    foreach rf {rise fall} {
        set ends [find_timing_paths -from [get_ports gbw_in] -${rf}_to [get_ports gbw_out] -unconstrained -path_delay max]
        if {[llength $ends] == 0} {
            puts "GBW_NOPATH {{ loop.index0 }} $rf"
            continue
        }
        set arrival [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
        puts "GBW_ARC {{ loop.index0 }} $rf $arrival [get_property $edge delay_max_$rf] [get_property $out_pin slew_max_$rf]"
    }
{% endfor %}
} err]} {
    puts "GBW_STA_ERROR: $err"
    exit 2
}
puts "GBW_STA_DONE"
exit 0
