library ("cells_tt") {
    time_unit : "1ns";
    default_arc_mode : "worst_edges";
    nom_temperature : 25.0;
    operating_conditions ("tt") {
        voltage : 1.8;
        temperature : 25.0;
    }
    cell ("inv") {
        area : 5.0;
        pin ("A") {
            direction : "input";
        }
    }
}
