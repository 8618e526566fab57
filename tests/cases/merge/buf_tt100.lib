library ("cells_tt") {
    time_unit : "1ns";
    default_arc_mode : "worst_edges";
    nom_temperature : 100.0;
    operating_conditions ("tt") {
        voltage : 1.8;
        temperature : 100.0;
    }
    cell ("buf") {
        area : 5.0;
        pin ("A") {
            direction : "input";
        }
    }
}
