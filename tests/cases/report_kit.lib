/* report test: the kit side, hand-written values (ns): kit_inv 3x3; kit_inv_7 7x7 on the kit inv_1 index; kit_xor3 2x2 with pin pairs split by timing_sense */
library ("report_kit") {
    comment : "report test: the kit side, hand-written values (ns): kit_inv 3x3; kit_inv_7 7x7 on the kit inv_1 index; kit_xor3 2x2 with pin pairs split by timing_sense";
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1.0, "pf");
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    lu_table_template ("del_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.001, 0.01, 0.1");
    }
    lu_table_template ("del_7x7") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
    }
    lu_table_template ("del_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    cell ("kit_inv") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ( \
                    "0.02, 0.05, 0.2", \
                    "0.04, 0.08, 0.25", \
                    "0.1, 0.15, 0.4");
                }
                rise_transition ("del_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ( \
                    "0.01, 0.04, 0.3", \
                    "0.03, 0.06, 0.32", \
                    "0.1, 0.15, 0.5");
                }
                cell_fall ("del_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ( \
                    "0.015, 0.04, 0.18", \
                    "0.03, 0.07, 0.22", \
                    "0.03, 0.12, 0.35");
                }
                fall_transition ("del_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ( \
                    "0.008, 0.03, 0.25", \
                    "0.02, 0.05, 0.27", \
                    "0.08, 0.12, 0.4");
                }
            }
        }
    }
    /* 7x7 on the kit inv_1 index: cell_fall = 0.01 (1 + i) + 0.02 (1 + j) ns, cell_rise = 2 x cell_fall; fall_transition = 0.008 (1 + i) + 0.03 (1 + j) ns, rise_transition = 2 x fall_transition */
    cell ("kit_inv_7") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ( \
                    "0.06, 0.1, 0.14, 0.18, 0.22, 0.26, 0.3", \
                    "0.08, 0.12, 0.16, 0.2, 0.24, 0.28, 0.32", \
                    "0.1, 0.14, 0.18, 0.22, 0.26, 0.3, 0.34", \
                    "0.12, 0.16, 0.2, 0.24, 0.28, 0.32, 0.36", \
                    "0.14, 0.18, 0.22, 0.26, 0.3, 0.34, 0.38", \
                    "0.16, 0.2, 0.24, 0.28, 0.32, 0.36, 0.4", \
                    "0.18, 0.22, 0.26, 0.3, 0.34, 0.38, 0.42");
                }
                rise_transition ("del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ( \
                    "0.076, 0.136, 0.196, 0.256, 0.316, 0.376, 0.436", \
                    "0.092, 0.152, 0.212, 0.272, 0.332, 0.392, 0.452", \
                    "0.108, 0.168, 0.228, 0.288, 0.348, 0.408, 0.468", \
                    "0.124, 0.184, 0.244, 0.304, 0.364, 0.424, 0.484", \
                    "0.14, 0.2, 0.26, 0.32, 0.38, 0.44, 0.5", \
                    "0.156, 0.216, 0.276, 0.336, 0.396, 0.456, 0.516", \
                    "0.172, 0.232, 0.292, 0.352, 0.412, 0.472, 0.532");
                }
                cell_fall ("del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ( \
                    "0.03, 0.05, 0.07, 0.09, 0.11, 0.13, 0.15", \
                    "0.04, 0.06, 0.08, 0.1, 0.12, 0.14, 0.16", \
                    "0.05, 0.07, 0.09, 0.11, 0.13, 0.15, 0.17", \
                    "0.06, 0.08, 0.1, 0.12, 0.14, 0.16, 0.18", \
                    "0.07, 0.09, 0.11, 0.13, 0.15, 0.17, 0.19", \
                    "0.08, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2", \
                    "0.09, 0.11, 0.13, 0.15, 0.17, 0.19, 0.21");
                }
                fall_transition ("del_7x7") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ( \
                    "0.038, 0.068, 0.098, 0.128, 0.158, 0.188, 0.218", \
                    "0.046, 0.076, 0.106, 0.136, 0.166, 0.196, 0.226", \
                    "0.054, 0.084, 0.114, 0.144, 0.174, 0.204, 0.234", \
                    "0.062, 0.092, 0.122, 0.152, 0.182, 0.212, 0.242", \
                    "0.07, 0.1, 0.13, 0.16, 0.19, 0.22, 0.25", \
                    "0.078, 0.108, 0.138, 0.168, 0.198, 0.228, 0.258", \
                    "0.086, 0.116, 0.146, 0.176, 0.206, 0.236, 0.266");
                }
            }
        }
    }
    /* 2x2: base B2 = cell_rise 0.02 0.04 / 0.06 0.10, cell_fall 0.01 0.03 / 0.05 0.08, rise_transition 0.015 0.05 / 0.04 0.09, fall_transition 0.012 0.045 / 0.035 0.07 (ns); A->X split: positive_unate B2, negative_unate 1.5 B2; B->X one group 2 B2 (not an xor's: a test of our when-groups under one kit group); C->X split: positive_unate 1.2 B2, negative_unate 0.9 B2 */
    cell ("kit_xor3") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "(A^B^C)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.02, 0.04", \
                    "0.06, 0.1");
                }
                rise_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.015, 0.05", \
                    "0.04, 0.09");
                }
                cell_fall ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.01, 0.03", \
                    "0.05, 0.08");
                }
                fall_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.012, 0.045", \
                    "0.035, 0.07");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.03, 0.06", \
                    "0.09, 0.15");
                }
                rise_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0225, 0.075", \
                    "0.06, 0.135");
                }
                cell_fall ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.015, 0.045", \
                    "0.075, 0.12");
                }
                fall_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.018, 0.0675", \
                    "0.0525, 0.105");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.04, 0.08", \
                    "0.12, 0.2");
                }
                rise_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.03, 0.1", \
                    "0.08, 0.18");
                }
                cell_fall ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.02, 0.06", \
                    "0.1, 0.16");
                }
                fall_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.024, 0.09", \
                    "0.07, 0.14");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                cell_rise ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.024, 0.048", \
                    "0.072, 0.12");
                }
                rise_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.018, 0.06", \
                    "0.048, 0.108");
                }
                cell_fall ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.012, 0.036", \
                    "0.06, 0.096");
                }
                fall_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0144, 0.054", \
                    "0.042, 0.084");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                cell_rise ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.018, 0.036", \
                    "0.054, 0.09");
                }
                rise_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0135, 0.045", \
                    "0.036, 0.081");
                }
                cell_fall ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.009, 0.027", \
                    "0.045, 0.072");
                }
                fall_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0108, 0.0405", \
                    "0.0315, 0.063");
                }
            }
        }
    }
}
