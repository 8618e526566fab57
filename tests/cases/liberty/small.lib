/* Small library for the parser and writer tests */
library ("cases_small") {
    define(clk_width,library,string);
    define(sim_opt,timing,string);
    technology("cmos");
    delay_model : table_lookup ;
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    library_features("report_delay_calculation");
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    slew_upper_threshold_pct_rise :  80.00000000;
    default_wire_load_mode : top
    voltage_map("VGND", 0.0000000000);
    voltage_map("VPWR", 1.8000000000);
    // Templates
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    wire_load("Small") {
      capacitance : 2.5e-05;
      fanout_length( 1, 12.5);
      fanout_length( 2, 21.75);
    }
    cell ("cases_latch_1") {
        area : 12.5;
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0017500000;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            power_down_function : "(!VPWR + VGND)";
            sim_opt : "runlvl=5 accurate=1 \"quoted\" (nested)";
            timing () {
                related_pin : "D";
                timing_sense : positive_unate;
                timing_type : "combinational";
                when : "(GATE&!SLEEP)";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.2000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.1200000000");
                    values(" 0.0412000000, 0.0651000000, 0.3120000000", \
                        "0.0595000000, 0.0867000000, 0.3348000000", \
                        "0.1702000000, 0.2213000000, 0.4790000000");
                }
                rise_transition ("scalar") {
                    values("0.0000000000");
                }
                output_current_rise () {
                    vector ("ccs_template") {
                        reference_time : 0.0125000000;
                        index_1("0.0100000000");
                        index_2("0.0005000000");
                        index_3("0.0150000000, 0.0210000000, 0.0330000000");
                        values("-0.0021000000, -0.0350000000, -0.0049000000");
                    }
                }
            }
        }
    }
}
