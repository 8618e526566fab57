/* The aged twin of rows_fresh.lib; nand2's B->Y cell_fall shifts by 4.50049 ps and buf's cell_rise by a factor of 1.04500049 */
library ("rows_aged") {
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
                    values("0.0309, 0.0624", \
                        "0.0945, 0.1605");
                }
                rise_transition ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.0206, 0.0459", \
                        "0.0618, 0.104");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.0265, 0.051", \
                        "0.0808, 0.1188");
                }
                fall_transition ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.0151, 0.0357", \
                        "0.051, 0.0867");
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
                    values("0.0179991, 0.021", \
                        "0.0728, 0.1133");
                }
                rise_transition ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.0227, 0.048", \
                        "0.064, 0.1051");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.0412, 0.0721", \
                        "0.10450049, 0.133");
                }
                fall_transition ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.0162, 0.0367", \
                        "0.0531, 0.0899");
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
                    values("0.0515, 0.0824", \
                        "0.1236, 0.209000098");
                }
                rise_transition ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.0081, 0.0122", \
                        "0.0152, 0.0193");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.0165, 0.07425", \
                        "0.11, 0.1818");
                }
                fall_transition ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.001, 0.05");
                    values("0.018, 0.0404", \
                        "0.0561, 0.0918");
                }
            }
        }
    }
}
