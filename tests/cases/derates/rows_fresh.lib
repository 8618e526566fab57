/* Three arcs of two cells for the derate row check; nand2's B->Y cell_rise holds fresh points of 19.999 and 20 ps */
library ("rows_fresh") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("nand2") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.03, 0.06", \
                        "0.09, 0.15");
                }
                rise_transition ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.02, 0.045", \
                        "0.06, 0.1");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.025, 0.05", \
                        "0.08, 0.12");
                }
                fall_transition ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.015, 0.035", \
                        "0.05, 0.085");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.019999, 0.02", \
                        "0.07, 0.11");
                }
                rise_transition ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.022, 0.047", \
                        "0.062, 0.102");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.04, 0.07", \
                        "0.1, 0.13");
                }
                fall_transition ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.016, 0.036", \
                        "0.052, 0.088");
                }
            }
        }
    }
    cell ("buf") {
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.05, 0.08", \
                        "0.12, 0.2");
                }
                rise_transition ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.008, 0.012", \
                        "0.015, 0.019");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.015, 0.075", \
                        "0.11, 0.18");
                }
                fall_transition ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.018, 0.04", \
                        "0.055, 0.09");
                }
            }
        }
    }
}
