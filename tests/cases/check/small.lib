library ("small") {
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("inv") {
        area : 5.0;
        pin ("A") {
            direction : "input";
            capacitance : 0.005;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("delay_2x2") {
                    index_1("0.1, 0.5");
                    index_2("0.01, 0.05");
                    values("0.100, 0.300", \
                           "0.140, 0.360");
                }
            }
        }
    }
}
