library ("constraint_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    lu_table_template ("hidrift_constraint_3x3") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.01, 0.5, 1.5");
        index_2("0.01, 0.5, 1.5");
    }
    lu_table_template ("hidrift_pulse_3") {
        variable_1 : "related_pin_transition";
        index_1("0.01, 0.5, 1.5");
    }
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "setup_falling";
                violation_delay_degrade_pct : 10.000000000;
                rise_constraint ("hidrift_constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.061, 0.1.43, 0.302", \
                        "0.024, 0.101, 0.265", \
                        "-0.050, 0.035, 0.198");
                }
                fall_constraint ("hidrift_constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("0.083, 0.170, 0.336", \
                        "0.048, 0.133, 0.411", \
                        "-0.021, 0.070, 0.240");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_type : "hold_falling";
                violation_delay_degrade_pct : 10.000000000;
                rise_constraint ("hidrift_constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.041, -0.102, -0.224", \
                        "0.012, -0.048, -0.171", \
                        "0.095, 0.036, -0.087");
                }
                fall_constraint ("hidrift_constraint_3x3") {
                    index_1("0.01, 0.5, 1.5");
                    index_2("0.01, 0.5, 1.5");
                    values("-0.030, -0.095, -0.230", \
                        "0.020, -0.041, -0.180", \
                        "0.210, 0.052, -0.080");
                }
            }
        }
        pin ("SLEEP_B") {
            direction : "input";
            clock : true;
            timing () {
                related_pin : "SLEEP_B";
                related_output_pin : "Q";
                timing_type : "min_pulse_width";
                violation_delay_degrade_pct : 10.000000000;
                rise_constraint ("hidrift_pulse_3") {
                    index_1("0.01, 0.5, 1.5");
                    values("0.092, 0.833, 2.500");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
}
