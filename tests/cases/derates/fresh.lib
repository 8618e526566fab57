/* Two cells whose table entries all differ, for the derate and aged-library tests; inv's cell_fall holds a negative entry */
library ("derate_fresh") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2, 3");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("inv") {
        area : 3.75;
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
            fall_capacitance : 0.0022;
            rise_capacitance : 0.0024;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.021, 0.072, 0.54", \
                        "0.093, 0.161, 0.633");
                }
                rise_transition ("del_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.014, 0.039, 0.551", \
                        "0.057, 0.088, 0.562");
                }
                cell_fall ("del_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.015, 0.045, 0.32", \
                        "-0.0073, 0.0013, 0.41");
                }
                fall_transition ("del_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.008, 0.021, 0.301", \
                        "0.043, 0.067, 0.311");
                }
            }
        }
    }
    cell ("lat") {
        area : 15.01;
        latch ("IQ", "IQ_N") {
            data_in : "D";
            enable : "G";
        }
        pin ("D") {
            capacitance : 0.0017;
            direction : "input";
            fall_capacitance : 0.0016;
            rise_capacitance : 0.0018;
            timing () {
                related_pin : "G";
                timing_type : "setup_falling";
                rise_constraint ("vio_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("0.104, 0.131", \
                        "0.207, 0.252");
                }
                fall_constraint ("vio_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("0.088, 0.179", \
                        "0.143, 0.236");
                }
            }
        }
        pin ("G") {
            capacitance : 0.0019;
            direction : "input";
            fall_capacitance : 0.0018;
            rise_capacitance : 0.002;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "G";
                cell_rise ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.121, 0.172, 0.604", \
                        "0.193, 0.261, 0.733");
                }
                rise_transition ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.024, 0.049, 0.611", \
                        "0.067, 0.098, 0.622");
                }
                cell_fall ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.135, 0.165, 0.44", \
                        "0.177, 0.219, 0.51");
                }
                fall_transition ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.018, 0.031, 0.401", \
                        "0.053, 0.077, 0.411");
                }
            }
        }
    }
}
