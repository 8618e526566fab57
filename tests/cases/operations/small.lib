/* Three cells for the subset, split, scale and edit tests */
library ("ops_small") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    nom_temperature : 25.000000000;
    operating_conditions ("tt") {
        voltage : 1.8000000000;
        temperature : 25.000000000;
    }
    power_lut_template ("power_inputs_2") {
        variable_1 : "input_transition_time";
        index_1("0.0100000000, 0.5000000000");
    }
    power_lut_template ("power_2_3") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.5000000000");
        index_2("0.0010000000, 0.0100000000, 0.1000000000");
    }
    lu_table_template ("constraint_2") {
        variable_1 : "related_pin_transition";
        index_1("0.0100000000, 0.5000000000");
    }
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.5000000000");
        index_2("0.0010000000, 0.0100000000, 0.1000000000");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("0.0100000000, 0.5000000000");
        index_2("0.0100000000, 0.5000000000");
    }
    cell ("inv") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023020000;
            direction : "input";
            internal_power () {
                fall_power ("power_inputs_2") {
                    index_1("0.0100000000, 0.5000000000");
                    values("0.0040000000, 0.0041000000");
                }
                rise_power ("power_inputs_2") {
                    index_1("0.0100000000, 0.5000000000");
                    values("-0.0020000000, -0.0021000000");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                fall_power ("power_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("-0.0020000000, -0.0060000000, -0.0400000000", \
                        "0.0010000000, -0.0040000000, -0.0390000000");
                }
                related_pin : "A";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
            }
            timing () {
                cell_fall ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0150000000, 0.0450000000, 0.3200000000", \
                        "0.0600000000, 0.1100000000, 0.4100000000");
                }
                cell_rise ("del_2_3") {
                    values("0.0200000000, 0.0700000000, 0.5400000000", \
                        "0.0900000000, 0.1600000000, 0.6300000000");
                }
                fall_transition ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0080000000, 0.0210000000, 0.3000000000", \
                        "0.0430000000, 0.0670000000, 0.3100000000");
                }
                related_pin : "A";
                rise_transition ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0140000000, 0.0390000000, 0.5500000000", \
                        "0.0570000000, 0.0880000000, 0.5600000000");
                }
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("nand2") {
        area : 3.7536000000;
        pin ("A") {
            capacitance : 0.0023000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0024000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
            timing () {
                cell_fall ("del_2_3") {
                    index_1("1.0e-2, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0210000000, 0.0510000000, 0.3800000000", \
                        "0.0700000000, 0.1300000000, 0.4600000000");
                }
                cell_rise ("del_2_3") {
                    index_1("1.0e-2, 0.5");
                    index_2("0.001, 0.01, 0.1");
                    values("0.0250000000, 0.0800000000, 0.6100000000", \
                        "0.0950000000, 0.1700000000, 0.7000000000");
                }
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
            timing () {
                cell_fall ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0230000000, 0.0530000000, 0.3900000000", \
                        "0.0720000000, 0.1350000000, 0.4700000000");
                }
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.1000000000");
                    values("0.0270000000, 0.0820000000, 0.6200000000", \
                        "0.0970000000, 0.1750000000, 0.7100000000");
                }
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
            }
        }
    }
    cell ("dfxtp") {
        area : 20.019200000;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
            timing () {
                fall_constraint ("constraint_2") {
                    index_1("0.0100000000, 0.5000000000");
                    values("0.2100000000, 0.3300000000");
                }
                related_pin : "CLK";
                rise_constraint ("constraint_2") {
                    index_1("0.0100000000, 0.5000000000");
                    values("0.1900000000, 0.3100000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                fall_constraint ("vio_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("0.1200000000, 0.0900000000", \
                        "0.2000000000, 0.1600000000");
                }
                related_pin : "CLK";
                rise_constraint ("vio_2_2") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0100000000, 0.5000000000");
                    values("0.0700000000, 0.0400000000", \
                        "0.1500000000, -0.0200000000");
                }
                timing_type : "setup_rising";
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                cell_rise ("del_2_3") {
                    index_1("0.0100000000, 0.5000000000");
                    index_2("0.0010000000, 0.0100000000, 0.2000000000");
                    values("0.2900000000, 0.3200000000, 0.6100000000", \
                        "0.3400000000, 0.3700000000, 0.6600000000");
                }
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
            }
        }
    }
}
