{% for inst, pin, out in disabled %}
    # Side input {{ inst }}/{{ pin }} is held by set_case_analysis; without this its arc's output
    # transition still enters {{ inst }}/{{ out }}'s slew (OpenSTA takes the worst over all arcs).
    set_disable_timing -from {{ pin | tcl }} -to {{ out | tcl }} [get_cells {{ inst | tcl }}]
{% endfor %}
    set rf_name(^) rise
    set rf_name(v) fall
    foreach in_rf {rise fall} {
        foreach out_rf {rise fall} {
            set ends [find_timing_paths -${in_rf}_from [get_ports {{ in_port | tcl }}] -${out_rf}_to [get_ports {{ out_port | tcl }}] -path_delay max]
            if {[llength $ends] == 0} {
                continue
            }
            set points [get_property [lindex $ends 0] points]
            puts "GBW_PATH $in_rf $out_rf [get_property [lindex $points end] arrival]"
            foreach pt $points {
                puts "GBW_PIN $in_rf $out_rf [get_full_name [get_property $pt pin]] $rf_name([$pt edge]) [get_property $pt arrival]"
            }
        }
    }
    report_checks -rise_from [get_ports {{ in_port | tcl }}] -to [get_ports {{ out_port | tcl }}] -fields {slew cap input_pins} -digits 3
    report_checks -fall_from [get_ports {{ in_port | tcl }}] -to [get_ports {{ out_port | tcl }}] -fields {slew cap input_pins} -digits 3
