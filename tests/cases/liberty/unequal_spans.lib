library ("unequal_spans") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1, "pf");
    default_operating_conditions : "tt";
    operating_conditions ("tt") {
        process : 1; voltage : 1.8; temperature : 25;
    }
    voltage_map("VPWR", 1.8);
    input_threshold_pct_fall : 50;
    input_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    /* a rising edge spans 60% of the swing, a falling one 40% */
    slew_lower_threshold_pct_fall : 30;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 70;
    slew_upper_threshold_pct_rise : 80;
    slew_derate_from_library : 0.5;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
}
