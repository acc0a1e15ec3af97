library ("swapped_axes") {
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
    slew_lower_threshold_pct_fall : 20;
    slew_lower_threshold_pct_rise : 20;
    slew_upper_threshold_pct_fall : 80;
    slew_upper_threshold_pct_rise : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : 25;
    nom_voltage : 1.8;
    lu_table_template ("del_swapped") {
        variable_1 : "total_output_net_capacitance";
        variable_2 : "input_net_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_swapped") {
        variable_1 : "constrained_pin_transition";
        variable_2 : "related_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("pulse_constrained") {
        variable_1 : "constrained_pin_transition";
        index_1("1, 2");
    }

    cell ("flop") {
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_swapped") {
                    index_1("0.0005, 0.2");
                    index_2("0.01, 1.5");
                    values("0.2, 0.4", "0.3, 0.5");
                }
                cell_fall ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.2");
                    values("0.2, 0.3", "0.4, 0.5");
                }
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_swapped") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("0.1, 0.2", "0.05, 0.15");
                }
            }
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("pulse_constrained") {
                    index_1("0.01, 1.5");
                    values("0.2, 2.5");
                }
            }
        }
    }
}
