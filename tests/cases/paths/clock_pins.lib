library ("clock_pins") {
    cell ("sky130_fd_sc_hd__lpflow_clkbufkapwr_8") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.002951;
            fall_capacitance : 0.002789;
        }
    }
    cell ("sky130_fd_sc_hd__lpflow_clkinvkapwr_2") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.003931;
            fall_capacitance : 0.003672;
        }
    }
}
