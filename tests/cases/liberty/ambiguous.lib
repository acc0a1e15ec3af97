library ("ambiguous") {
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
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }

    cell ("flop") {
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("0.06, 0.17", "-0.02, 0.09");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "RESET_B";
                rise_constraint ("vio_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("-0.03, -0.13", "0.03, -0.06");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!RESET_B";
                rise_constraint ("vio_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.01, 1.5");
                    values("-0.05, -0.15", "0.01, -0.08");
                }
            }
        }
    }

    cell ("xor") {
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.2");
                    values("0.06, 0.17", "0.12, 0.29");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_2") {
                    index_1("0.01, 1.5");
                    index_2("0.0005, 0.2");
                    values("0.07, 0.19", "0.13, 0.31");
                }
            }
        }
    }
}
