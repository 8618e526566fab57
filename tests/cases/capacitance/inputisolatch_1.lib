/* Test case of hidrift check capacitance, corner tt_025C_1v80. The library header is that of clkinvkapwr_2.lib in this folder. The cell holds the D->Q and SLEEP_B->Q arcs of sky130_fd_sc_hd__lpflow_inputisolatch_1 as 1x1 tables at the first grid point (0.01 ns, 0.0005 pF), measured in the decks/pincap.sp benches of its three states (D with SLEEP_B1, SLEEP_B with D1 and with D0) as render_bench writes them, with inputisolatch_1_delays.inc of this folder included ahead of the control block. Its pin capacitances are the ramp charges of the same benches over 1.8 V, the larger of the two states for SLEEP_B. The constraint and pulse-width arcs are left out. */
library ("hidrift_lpflow_tt_025C_1v80") {
    define(def_sim_opt,library,string);
    define(default_arc_mode,library,string);
    define(default_constraint_arc_mode,library,string);
    define(driver_model,library,string);
    define(leakage_sim_opt,library,string);
    define(min_pulse_width_mode,library,string);
    define(simulator,library,string);
    define(switching_power_split_model,library,string);
    define(sim_opt,timing,string);
    define(violation_delay_degrade_pct,timing,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_arc_mode : "worst_edges";
    default_constraint_arc_mode : "worst";
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    /* Wire load tables */
    wire_load ("Small") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    wire_load ("Medium") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    wire_load ("Large") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    wire_load ("Huge") {
        capacitance : 1.42e-05;
        resistance : 0.0745;
        slope : 8.3631;
        fanout_length(1, 23.2746);
        fanout_length(2, 32.1136);
        fanout_length(3, 48.4862);
        fanout_length(4, 64.0974);
        fanout_length(5, 86.2649);
        fanout_length(6, 84.2649);
    }
    default_wire_load : "Small";
    default_wire_load_mode : top;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template ("hidrift_delay_10x11") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11");
    }
    lu_table_template ("hidrift_delay_14x14") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
        index_2("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666670", \
            "0.0000000000, 0.0192088180, 0.0384176350", \
            "0.0000000000, 0.0442774400, 0.0885548810", \
            "0.0000000000, 0.1020620700, 0.2041241500", \
            "0.0000000000, 0.2352590100, 0.4705180100", \
            "0.0000000000, 0.4166666700, 0.8333333300", \
            "0.0000000000, 0.5422856800, 1.0845714000", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    driver_model : "ramp";
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    min_pulse_width_mode : "max";
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    simulation : "true";
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    switching_power_split_model : "true";
    cell ("sky130_fd_sc_hd__lpflow_inputisolatch_1") {
        is_isolation_cell : true;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "SLEEP_B";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.001132580556;
            rise_capacitance : 0.001179472222;
            fall_capacitance : 0.001085688889;
            clock : "false";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SLEEP_B") {
            direction : "input";
            capacitance : 0.001024180556;
            rise_capacitance : 0.001045188889;
            fall_capacitance : 0.001003172222;
            clock : "true";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR+VGND)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "SLEEP_B";
                cell_rise ("del_1_7_7") {
                    index_1("0.01");
                    index_2("0.0005");
                    values("0.0891116");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01");
                    index_2("0.0005");
                    values("0.0206997");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01");
                    index_2("0.0005");
                    values("0.208879");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01");
                    index_2("0.0005");
                    values("0.0350769");
                }
            }
            timing () {
                related_pin : "SLEEP_B";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_7_7") {
                    index_1("0.01");
                    index_2("0.0005");
                    values("0.134566");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.01");
                    index_2("0.0005");
                    values("0.0207207");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.01");
                    index_2("0.0005");
                    values("0.204112");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.01");
                    index_2("0.0005");
                    values("0.0351826");
                }
            }
        }
    }
}
