library ("no_path") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    voltage_map ("KAPWR", 1.8);
    voltage_map ("VGND", 0.0);
    voltage_map ("VNB", 0.0);
    voltage_map ("VPB", 1.8);
    voltage_map ("VPWR", 1.8);
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("SLEEP") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
        }
    }
}
