/* gbw_signoff_cells: a hand-made test input for tests/test_signoff_tools.py (NOT a characterised
 * library; no value in it comes from a simulation or from a shipped library).
 * Header in the style of our writer's output (guardbandwatch/samples/liberty/gbw__tt_025C_1v80.lib).
 * Eight cells with the names, pins, functions (sums of minterms) and timing senses of our netlists.
 * Every delay table is linear, value = d0 + a * input_net_transition + k * total_output_net_capacitance
 * (ns, pF), on a 3x3 grid, so that bilinear interpolation (and extrapolation) is exact and a
 * path arrival is a hand sum; every transition table is a constant. (3 points, not 2: ABC's
 * read_lib gives NaN delay estimates, silently, for 2-point tables.) Side-input arcs (B, C, D) have ten
 * times the delays of the A arc and transitions 0.4 ns rise / 0.3 ns fall, so that a lookup on the
 * wrong arc shows. The gbw_and4_1 A->X arc is conditional (when "B&C&D").
 * gbw_stbuf_1 has an estimated area, gbw_inv_1_xt and gbw_nand2_1_xt none and dont_use (no kit layout),
 * as the writer does.
 */
library ("gbw_signoff_cells") {
    technology ("cmos");
    comment : "test input: made-up linear tables, not a characterisation";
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
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1.0;
        temperature : 25;
        voltage : 1.8;
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VPB", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    lu_table_template ("gbw_test_3x3") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.01, 0.1, 1.0");
        index_2 ("0.001, 0.01, 0.1");
    }

    cell ("gbw_inv_1") {
        area : 3.75;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.0;
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.025, 0.061, 0.421", \
"0.034, 0.07, 0.43", \
"0.124, 0.16, 0.52");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0175, 0.0355, 0.2155", \
"0.022, 0.04, 0.22", \
"0.067, 0.085, 0.265");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.03, 0.03, 0.03", \
"0.03, 0.03, 0.03", \
"0.03, 0.03, 0.03");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.02, 0.02, 0.02", \
"0.02, 0.02, 0.02", \
"0.02, 0.02, 0.02");
                }
            }
        }
    }

    cell ("gbw_inv_2") {
        area : 5.0;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.004;
            rise_capacitance : 0.004;
            fall_capacitance : 0.004;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.0;
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0208, 0.0388, 0.2188", \
"0.028, 0.046, 0.226", \
"0.1, 0.118, 0.298");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0134, 0.0224, 0.1124", \
"0.017, 0.026, 0.116", \
"0.053, 0.062, 0.152");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.025, 0.025, 0.025", \
"0.025, 0.025, 0.025", \
"0.025, 0.025, 0.025");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.015, 0.015, 0.015", \
"0.015, 0.015, 0.015", \
"0.015, 0.015, 0.015");
                }
            }
        }
    }

    cell ("gbw_nand2_1") {
        area : 5.0;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0025;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0025;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0025;
            rise_capacitance : 0.0025;
            fall_capacitance : 0.0025;
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B) | (!A&B) | (A&!B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.0;
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.036, 0.081, 0.531", \
"0.045, 0.09, 0.54", \
"0.135, 0.18, 0.63");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0286, 0.0556, 0.3256", \
"0.034, 0.061, 0.331", \
"0.088, 0.115, 0.385");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.04, 0.04, 0.04", \
"0.04, 0.04, 0.04", \
"0.04, 0.04, 0.04");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.03, 0.03, 0.03", \
"0.03, 0.03, 0.03", \
"0.03, 0.03, 0.03");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.36, 0.81, 5.31", \
"0.45, 0.9, 5.4", \
"1.35, 1.8, 6.3");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.286, 0.556, 3.256", \
"0.34, 0.61, 3.31", \
"0.88, 1.15, 3.85");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.4, 0.4, 0.4", \
"0.4, 0.4, 0.4", \
"0.4, 0.4, 0.4");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.3, 0.3, 0.3", \
"0.3, 0.3, 0.3", \
"0.3, 0.3, 0.3");
                }
            }
        }
    }

    cell ("gbw_nor2_1") {
        area : 5.0;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003;
            rise_capacitance : 0.003;
            fall_capacitance : 0.003;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.003;
            rise_capacitance : 0.003;
            fall_capacitance : 0.003;
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.0;
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0542, 0.1262, 0.8462", \
"0.065, 0.137, 0.857", \
"0.173, 0.245, 0.965");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.023, 0.0455, 0.2705", \
"0.0275, 0.05, 0.275", \
"0.0725, 0.095, 0.32");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.06, 0.06, 0.06", \
"0.06, 0.06, 0.06", \
"0.06, 0.06, 0.06");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.025, 0.025, 0.025", \
"0.025, 0.025, 0.025", \
"0.025, 0.025, 0.025");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.542, 1.262, 8.462", \
"0.65, 1.37, 8.57", \
"1.73, 2.45, 9.65");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.23, 0.455, 2.705", \
"0.275, 0.5, 2.75", \
"0.725, 0.95, 3.2");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.4, 0.4, 0.4", \
"0.4, 0.4, 0.4", \
"0.4, 0.4, 0.4");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.3, 0.3, 0.3", \
"0.3, 0.3, 0.3", \
"0.3, 0.3, 0.3");
                }
            }
        }
    }

    cell ("gbw_and4_1") {
        area : 8.75;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0015;
            rise_capacitance : 0.0015;
            fall_capacitance : 0.0015;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0015;
            rise_capacitance : 0.0015;
            fall_capacitance : 0.0015;
        }
        pin ("C") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0015;
            rise_capacitance : 0.0015;
            fall_capacitance : 0.0015;
        }
        pin ("D") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0015;
            rise_capacitance : 0.0015;
            fall_capacitance : 0.0015;
        }
        pin ("X") {
            direction : output;
            function : "(A&B&C&D)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.0;
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                when : "B&C&D";
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0834, 0.1104, 0.3804", \
"0.087, 0.114, 0.384", \
"0.123, 0.15, 0.42");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0925, 0.1105, 0.2905", \
"0.097, 0.115, 0.295", \
"0.142, 0.16, 0.34");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.035, 0.035, 0.035", \
"0.035, 0.035, 0.035", \
"0.035, 0.035, 0.035");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.028, 0.028, 0.028", \
"0.028, 0.028, 0.028", \
"0.028, 0.028, 0.028");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.834, 1.104, 3.804", \
"0.87, 1.14, 3.84", \
"1.23, 1.5, 4.2");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.925, 1.105, 2.905", \
"0.97, 1.15, 2.95", \
"1.42, 1.6, 3.4");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.4, 0.4, 0.4", \
"0.4, 0.4, 0.4", \
"0.4, 0.4, 0.4");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.3, 0.3, 0.3", \
"0.3, 0.3, 0.3", \
"0.3, 0.3, 0.3");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.834, 1.104, 3.804", \
"0.87, 1.14, 3.84", \
"1.23, 1.5, 4.2");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.925, 1.105, 2.905", \
"0.97, 1.15, 2.95", \
"1.42, 1.6, 3.4");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.4, 0.4, 0.4", \
"0.4, 0.4, 0.4", \
"0.4, 0.4, 0.4");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.3, 0.3, 0.3", \
"0.3, 0.3, 0.3", \
"0.3, 0.3, 0.3");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.834, 1.104, 3.804", \
"0.87, 1.14, 3.84", \
"1.23, 1.5, 4.2");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.925, 1.105, 2.905", \
"0.97, 1.15, 2.95", \
"1.42, 1.6, 3.4");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.4, 0.4, 0.4", \
"0.4, 0.4, 0.4", \
"0.4, 0.4, 0.4");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.3, 0.3, 0.3", \
"0.3, 0.3, 0.3", \
"0.3, 0.3, 0.3");
                }
            }
        }
    }

    cell ("gbw_stbuf_1") {
        /* area estimated: sky130_fd_sc_hd__buf_1 area x 8/4 devices (no layout), as our writer does */
        area : 7.5;
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.002;
            rise_capacitance : 0.002;
            fall_capacitance : 0.002;
        }
        pin ("X") {
            direction : output;
            function : "(A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.0;
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : positive_unate;
                timing_type : combinational;
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.1237, 0.1552, 0.4702", \
"0.1255, 0.157, 0.472", \
"0.1435, 0.175, 0.49");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.1133, 0.1403, 0.4103", \
"0.116, 0.143, 0.413", \
"0.143, 0.17, 0.44");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.032, 0.032, 0.032", \
"0.032, 0.032, 0.032", \
"0.032, 0.032, 0.032");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.026, 0.026, 0.026", \
"0.026, 0.026, 0.026", \
"0.026, 0.026, 0.026");
                }
            }
        }
    }

    cell ("gbw_inv_1_xt") {
        dont_use : true;   /* as our writer marks a cell without a layout */
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0022;
            rise_capacitance : 0.0022;
            fall_capacitance : 0.0022;
        }
        pin ("Y") {
            direction : output;
            function : "(!A)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.0;
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0275, 0.0671, 0.4631", \
"0.0374, 0.077, 0.473", \
"0.1364, 0.176, 0.572");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.01925, 0.03905, 0.23705", \
"0.0242, 0.044, 0.242", \
"0.0737, 0.0935, 0.2915");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.033, 0.033, 0.033", \
"0.033, 0.033, 0.033", \
"0.033, 0.033, 0.033");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.022, 0.022, 0.022", \
"0.022, 0.022, 0.022", \
"0.022, 0.022, 0.022");
                }
            }
        }
    }

    cell ("gbw_nand2_1_xt") {
        dont_use : true;   /* as our writer marks a cell without a layout */
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00275;
            rise_capacitance : 0.00275;
            fall_capacitance : 0.00275;
        }
        pin ("B") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00275;
            rise_capacitance : 0.00275;
            fall_capacitance : 0.00275;
        }
        pin ("Y") {
            direction : output;
            function : "(!A&!B) | (!A&B) | (A&!B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_transition : 1.0;
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.0396, 0.0891, 0.5841", \
"0.0495, 0.099, 0.594", \
"0.1485, 0.198, 0.693");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.03146, 0.06116, 0.35816", \
"0.0374, 0.0671, 0.3641", \
"0.0968, 0.1265, 0.4235");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.044, 0.044, 0.044", \
"0.044, 0.044, 0.044", \
"0.044, 0.044, 0.044");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.033, 0.033, 0.033", \
"0.033, 0.033, 0.033", \
"0.033, 0.033, 0.033");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : negative_unate;
                timing_type : combinational;
                cell_rise ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.396, 0.891, 5.841", \
"0.495, 0.99, 5.94", \
"1.485, 1.98, 6.93");
                }
                cell_fall ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.3146, 0.6116, 3.5816", \
"0.374, 0.671, 3.641", \
"0.968, 1.265, 4.235");
                }
                rise_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.4, 0.4, 0.4", \
"0.4, 0.4, 0.4", \
"0.4, 0.4, 0.4");
                }
                fall_transition ("gbw_test_3x3") {
                    index_1 ("0.01, 0.1, 1.0");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("0.3, 0.3, 0.3", \
"0.3, 0.3, 0.3", \
"0.3, 0.3, 0.3");
                }
            }
        }
    }
}
