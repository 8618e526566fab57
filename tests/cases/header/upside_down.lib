library ("header_case") {
    time_unit : "1ns";
    capacitive_load_unit(1.0, "pf");
    input_threshold_pct_fall : 50.0;
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_upper_threshold_pct_rise : 10.0;
    slew_derate_from_library : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    voltage_map("VPWR", 1.8);
    voltage_map("VGND", 0.0);
}
