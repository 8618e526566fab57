library ("cases_table") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("case_inv_1") {
        area : 3.75;
        pin ("A") {
            direction input;
            capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1("0.01, 0.03, 0.08, 0.2, 0.5, 1.2, 3.0");
                    index_2("0.0005, 0.0013, 0.0034, 0.009, 0.024, 0.063, 0.17");
                    values("0.0268, 0.0300, 0.0387, 0.0617, 0.1233, 0.2836, 0.7232", \
                        "0.0342, 0.0375, 0.0461, 0.0692, 0.1311, 0.2921, 0.7337", \
                        "0.0527, 0.0560, 0.0648, 0.0881, 0.1507, 0.3134, 0.7598", \
                        "0.0971, 0.1006, 0.1096, 0.1335, 0.1977, 0.3646, 0.8226", \
                        "0.2083, 0.2119, 0.2215, 0.2469, 0.3152, 0.4926, 0.9795", \
                        "0.4676, 0.4717, 0.4826, 0.5116, 0.5893, 0.7913, 1.3456", \
                        "1.1344, 1.1398, 1.1541, 1.1922, 1.2942, 1.5594, 2.2870");
                }
            }
        }
    }
}
