/* The aged twin of fresh.lib, every table entry, capacitance and constraint changed */
library ("derate_aged") {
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
            capacitance : 0.00228;
            direction : "input";
            fall_capacitance : 0.00219;
            rise_capacitance : 0.00237;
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
                    values("0.0222, 0.0755, 0.5611", \
                        "0.1013, 0.1702, 0.6604");
                }
                rise_transition ("del_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.0148, 0.0409, 0.5702", \
                        "0.0601, 0.0913, 0.5833");
                }
                cell_fall ("del_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.0148, 0.0446, 0.3187", \
                        "-0.0144, -0.0055, 0.4043");
                }
                fall_transition ("del_2_3") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.01, 0.1");
                    values("0.0081, 0.0212, 0.3033", \
                        "0.0437, 0.0676, 0.3139");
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
            capacitance : 0.00169;
            direction : "input";
            fall_capacitance : 0.00159;
            rise_capacitance : 0.00179;
            timing () {
                related_pin : "G";
                timing_type : "setup_falling";
                rise_constraint ("vio_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("0.1092, 0.1363", \
                        "0.2151, 0.2604");
                }
                fall_constraint ("vio_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("0.0914, 0.1838", \
                        "0.1487, 0.2422");
                }
            }
        }
        pin ("G") {
            capacitance : 0.00188;
            direction : "input";
            fall_capacitance : 0.00178;
            rise_capacitance : 0.00198;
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
                    values("0.1263, 0.1791, 0.6252", \
                        "0.2077, 0.2735, 0.7588");
                }
                rise_transition ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0252, 0.0511, 0.6317", \
                        "0.0698, 0.1014, 0.6421");
                }
                cell_fall ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.1362, 0.1668, 0.4436", \
                        "0.1747, 0.2171, 0.5059");
                }
                fall_transition ("del_2_3") {
                    index_1("0.01, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0183, 0.0314, 0.4052", \
                        "0.0536, 0.0779, 0.4157");
                }
            }
        }
    }
}
