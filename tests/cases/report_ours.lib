/* report test, ours (hand-designed against report_kit.lib; each cell's construction in its comment): our_inv = kit_inv x a known factor per point (tests/test_report.py ERR_PCT), cell_fall at slew 1 ns, load 1 fF negative; our_inv_13 a 13x13 index around kit_inv_7's 7x7; our_inv_swapped rise/fall swapped; our_xor3 when-groups */
library ("report_ours") {
    comment : "report test, ours (hand-designed against report_kit.lib; each cell's construction in its comment): our_inv = kit_inv x a known factor per point (tests/test_report.py ERR_PCT), cell_fall at slew 1 ns, load 1 fF negative; our_inv_13 a 13x13 index around kit_inv_7's 7x7; our_inv_swapped rise/fall swapped; our_xor3 when-groups";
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
    lu_table_template ("del_13x13") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
        index_2 ("0.0005, 0.0008170587, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.04154441, 0.0678883, 0.1109372, 0.181284");
    }
    lu_table_template ("del_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1");
        index_2 ("0.001, 0.01");
    }
    cell ("our_inv") {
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
                    "0.022, 0.06, 0.18", \
                    "0.042, 0.104, 0.2375", \
                    "0.115, 0.1275, 0.5");
                }
                rise_transition ("del_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ( \
                    "0.0102, 0.0416, 0.318", \
                    "0.0324, 0.066, 0.3584", \
                    "0.114, 0.174, 0.75");
                }
                cell_fall ("del_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ( \
                    "0.0135, 0.038, 0.1746", \
                    "0.024, 0.063, 0.2112", \
                    "-0.03, 0.084, 0.322");
                }
                fall_transition ("del_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ( \
                    "0.0048, 0.0294, 0.2525", \
                    "0.0198, 0.05, 0.2781", \
                    "0.0776, 0.1224, 0.4");
                }
            }
        }
    }
    /* 13x13: the kit_inv_7 index at even positions, geometric midpoints between; at the kit's points kit_inv_7 x 2 (cell_rise), x 1.1 (cell_fall), x 0.95 (rise_transition), x 1 (fall_transition); 9.99 ns at every other point (read, it would show as hundreds of %) */
    cell ("our_inv_13") {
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
                cell_rise ("del_13x13") {
                    index_1 ("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008170587, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.04154441, 0.0678883, 0.1109372, 0.181284");
                    values ( \
                    "0.12, 9.99, 0.2, 9.99, 0.28, 9.99, 0.36, 9.99, 0.44, 9.99, 0.52, 9.99, 0.6", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.16, 9.99, 0.24, 9.99, 0.32, 9.99, 0.4, 9.99, 0.48, 9.99, 0.56, 9.99, 0.64", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.2, 9.99, 0.28, 9.99, 0.36, 9.99, 0.44, 9.99, 0.52, 9.99, 0.6, 9.99, 0.68", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.24, 9.99, 0.32, 9.99, 0.4, 9.99, 0.48, 9.99, 0.56, 9.99, 0.64, 9.99, 0.72", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.28, 9.99, 0.36, 9.99, 0.44, 9.99, 0.52, 9.99, 0.6, 9.99, 0.68, 9.99, 0.76", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.32, 9.99, 0.4, 9.99, 0.48, 9.99, 0.56, 9.99, 0.64, 9.99, 0.72, 9.99, 0.8", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.36, 9.99, 0.44, 9.99, 0.52, 9.99, 0.6, 9.99, 0.68, 9.99, 0.76, 9.99, 0.84");
                }
                rise_transition ("del_13x13") {
                    index_1 ("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008170587, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.04154441, 0.0678883, 0.1109372, 0.181284");
                    values ( \
                    "0.0722, 9.99, 0.1292, 9.99, 0.1862, 9.99, 0.2432, 9.99, 0.3002, 9.99, 0.3572, 9.99, 0.4142", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.0874, 9.99, 0.1444, 9.99, 0.2014, 9.99, 0.2584, 9.99, 0.3154, 9.99, 0.3724, 9.99, 0.4294", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.1026, 9.99, 0.1596, 9.99, 0.2166, 9.99, 0.2736, 9.99, 0.3306, 9.99, 0.3876, 9.99, 0.4446", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.1178, 9.99, 0.1748, 9.99, 0.2318, 9.99, 0.2888, 9.99, 0.3458, 9.99, 0.4028, 9.99, 0.4598", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.133, 9.99, 0.19, 9.99, 0.247, 9.99, 0.304, 9.99, 0.361, 9.99, 0.418, 9.99, 0.475", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.1482, 9.99, 0.2052, 9.99, 0.2622, 9.99, 0.3192, 9.99, 0.3762, 9.99, 0.4332, 9.99, 0.4902", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.1634, 9.99, 0.2204, 9.99, 0.2774, 9.99, 0.3344, 9.99, 0.3914, 9.99, 0.4484, 9.99, 0.5054");
                }
                cell_fall ("del_13x13") {
                    index_1 ("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008170587, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.04154441, 0.0678883, 0.1109372, 0.181284");
                    values ( \
                    "0.033, 9.99, 0.055, 9.99, 0.077, 9.99, 0.099, 9.99, 0.121, 9.99, 0.143, 9.99, 0.165", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.044, 9.99, 0.066, 9.99, 0.088, 9.99, 0.11, 9.99, 0.132, 9.99, 0.154, 9.99, 0.176", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.055, 9.99, 0.077, 9.99, 0.099, 9.99, 0.121, 9.99, 0.143, 9.99, 0.165, 9.99, 0.187", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.066, 9.99, 0.088, 9.99, 0.11, 9.99, 0.132, 9.99, 0.154, 9.99, 0.176, 9.99, 0.198", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.077, 9.99, 0.099, 9.99, 0.121, 9.99, 0.143, 9.99, 0.165, 9.99, 0.187, 9.99, 0.209", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.088, 9.99, 0.11, 9.99, 0.132, 9.99, 0.154, 9.99, 0.176, 9.99, 0.198, 9.99, 0.22", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.099, 9.99, 0.121, 9.99, 0.143, 9.99, 0.165, 9.99, 0.187, 9.99, 0.209, 9.99, 0.231");
                }
                fall_transition ("del_13x13") {
                    index_1 ("0.01, 0.01518242, 0.0230506, 0.03499636, 0.0531329, 0.08066845, 0.122474, 0.1859456, 0.282311, 0.4286163, 0.650743, 0.9879851, 1.5");
                    index_2 ("0.0005, 0.0008170587, 0.00133517, 0.002181816, 0.00356533, 0.005826161, 0.00952062, 0.01555778, 0.0254232, 0.04154441, 0.0678883, 0.1109372, 0.181284");
                    values ( \
                    "0.038, 9.99, 0.068, 9.99, 0.098, 9.99, 0.128, 9.99, 0.158, 9.99, 0.188, 9.99, 0.218", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.046, 9.99, 0.076, 9.99, 0.106, 9.99, 0.136, 9.99, 0.166, 9.99, 0.196, 9.99, 0.226", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.054, 9.99, 0.084, 9.99, 0.114, 9.99, 0.144, 9.99, 0.174, 9.99, 0.204, 9.99, 0.234", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.062, 9.99, 0.092, 9.99, 0.122, 9.99, 0.152, 9.99, 0.182, 9.99, 0.212, 9.99, 0.242", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.07, 9.99, 0.1, 9.99, 0.13, 9.99, 0.16, 9.99, 0.19, 9.99, 0.22, 9.99, 0.25", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.078, 9.99, 0.108, 9.99, 0.138, 9.99, 0.168, 9.99, 0.198, 9.99, 0.228, 9.99, 0.258", \
                    "9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99, 9.99", \
                    "0.086, 9.99, 0.116, 9.99, 0.146, 9.99, 0.176, 9.99, 0.206, 9.99, 0.236, 9.99, 0.266");
                }
            }
        }
    }
    /* 7x7, the kit's index: cell_rise holds kit_inv_7's cell_fall and cell_fall its cell_rise; transitions = the kit's */
    cell ("our_inv_swapped") {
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
                    "0.03, 0.05, 0.07, 0.09, 0.11, 0.13, 0.15", \
                    "0.04, 0.06, 0.08, 0.1, 0.12, 0.14, 0.16", \
                    "0.05, 0.07, 0.09, 0.11, 0.13, 0.15, 0.17", \
                    "0.06, 0.08, 0.1, 0.12, 0.14, 0.16, 0.18", \
                    "0.07, 0.09, 0.11, 0.13, 0.15, 0.17, 0.19", \
                    "0.08, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2", \
                    "0.09, 0.11, 0.13, 0.15, 0.17, 0.19, 0.21");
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
                    "0.06, 0.1, 0.14, 0.18, 0.22, 0.26, 0.3", \
                    "0.08, 0.12, 0.16, 0.2, 0.24, 0.28, 0.32", \
                    "0.1, 0.14, 0.18, 0.22, 0.26, 0.3, 0.34", \
                    "0.12, 0.16, 0.2, 0.24, 0.28, 0.32, 0.36", \
                    "0.14, 0.18, 0.22, 0.26, 0.3, 0.34, 0.38", \
                    "0.16, 0.2, 0.24, 0.28, 0.32, 0.36, 0.4", \
                    "0.18, 0.22, 0.26, 0.3, 0.34, 0.38, 0.42");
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
    /* 2x2, against kit_xor3: A->X positive_unate when !B&!C = kit x (1 + EA), when B&C = kit x (1 + EB); negative_unate when !B&C = kit x (1 + EC), when B&!C = kit x (1 + ED) (tests/test_report.py); A->X non_unate = the pointwise max of the four. B->X when A = kit x 1.05, when !A = kit x 0.9, unconditional = kit x 1.05. C->X: one unconditional positive_unate group = the kit's positive_unate */
    cell ("our_xor3") {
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
                when : "!B&!C";
                cell_rise ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.022, 0.032", \
                    "0.063, 0.13");
                }
                rise_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0165, 0.04", \
                    "0.042, 0.117");
                }
                cell_fall ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.011, 0.024", \
                    "0.0525, 0.104");
                }
                fall_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0132, 0.036", \
                    "0.03675, 0.091");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "B&C";
                cell_rise ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.018, 0.056", \
                    "0.069, 0.095");
                }
                rise_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0135, 0.07", \
                    "0.046, 0.0855");
                }
                cell_fall ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.009, 0.042", \
                    "0.0575, 0.076");
                }
                fall_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0108, 0.063", \
                    "0.04025, 0.0665");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "!B&C";
                cell_rise ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.021, 0.06", \
                    "0.0918, 0.15");
                }
                rise_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.01575, 0.075", \
                    "0.0612, 0.135");
                }
                cell_fall ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0105, 0.045", \
                    "0.0765, 0.12");
                }
                fall_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0126, 0.0675", \
                    "0.05355, 0.105");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "B&!C";
                cell_rise ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.015, 0.0624", \
                    "0.09, 0.141");
                }
                rise_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.01125, 0.078", \
                    "0.06, 0.1269");
                }
                cell_fall ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0075, 0.0468", \
                    "0.075, 0.1128");
                }
                fall_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.009, 0.0702", \
                    "0.0525, 0.0987");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "non_unate";
                cell_rise ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.022, 0.0624", \
                    "0.0918, 0.15");
                }
                rise_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0165, 0.078", \
                    "0.0612, 0.135");
                }
                cell_fall ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.011, 0.0468", \
                    "0.0765, 0.12");
                }
                fall_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0132, 0.0702", \
                    "0.05355, 0.105");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "A";
                cell_rise ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.042, 0.084", \
                    "0.126, 0.21");
                }
                rise_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0315, 0.105", \
                    "0.084, 0.189");
                }
                cell_fall ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.021, 0.063", \
                    "0.105, 0.168");
                }
                fall_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0252, 0.0945", \
                    "0.0735, 0.147");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                when : "!A";
                cell_rise ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.036, 0.072", \
                    "0.108, 0.18");
                }
                rise_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.027, 0.09", \
                    "0.072, 0.162");
                }
                cell_fall ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.018, 0.054", \
                    "0.09, 0.144");
                }
                fall_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0216, 0.081", \
                    "0.063, 0.126");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.042, 0.084", \
                    "0.126, 0.21");
                }
                rise_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0315, 0.105", \
                    "0.084, 0.189");
                }
                cell_fall ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.021, 0.063", \
                    "0.105, 0.168");
                }
                fall_transition ("del_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01");
                    values ( \
                    "0.0252, 0.0945", \
                    "0.0735, 0.147");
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
        }
    }
}
