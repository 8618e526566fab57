/* Test case of hidrift check settled, with made-up tables whose corners all differ. At its grid point
   (0.122474 ns, 0.00141285 pF) isobufsrc_4 holds 85.4 ps, the value that the session gave there while
   both edges ran in one transient, and inputiso1p_1 holds 186 ps at (0.122474 ns, 0.00131413 pF). */
library ("settled_case") {
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_derate_from_library : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map("VPWR", 1.8);
    voltage_map("VPB", 1.8);
    voltage_map("VGND", 0.0);
    voltage_map("VNB", 0.0);
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__lpflow_isobufsrc_4") {
        pin ("X") {
            direction : "output";
            function : "(A&!SLEEP)";
            timing () {
                related_pin : "SLEEP";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                cell_rise ("delay_2x2") {
                    index_1("0.05, 0.122474");
                    index_2("0.00141285, 0.005");
                    values("0.0800, 0.1200", \
                           "0.0854, 0.1300");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1") {
        pin ("X") {
            direction : "output";
            function : "(A) | (SLEEP)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "!SLEEP";
                cell_fall ("delay_2x2") {
                    index_1("0.05, 0.122474");
                    index_2("0.00131413, 0.005");
                    values("0.1500, 0.2000", \
                           "0.1860, 0.2400");
                }
            }
        }
    }
}
