library ("imsettle_cases") {
    define(def_sim_opt,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : tt_025C_1v80;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree"
    }
    operating_conditions (tt_100C_1v80) {
        voltage : 1.8;  process : 1;
        temperature : 100
    }

    /* Placeholder indices, as in the kit */
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    lu_table_template (vio_3_3_1) {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }
    voltage_map("VGND", 0.0000000000);
    voltage_map ( "VPWR" , 1.8 ) ;
    default_wire_load_mode : top;
    input_threshold_pct_fall : 49.000000000;
    input_threshold_pct_rise : 51.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 48.000000000;
    output_threshold_pct_rise : 52.000000000;
    slew_derate_from_library : 0.5000000000;
    slew_lower_threshold_pct_fall : 19.000000000;
    slew_lower_threshold_pct_rise : 21.000000000;
    slew_upper_threshold_pct_fall :  79.00000000;
    slew_upper_threshold_pct_rise :  81.00000000;

    cell ("flop") {
        leakage_power () {
            value : 0.0096000000;
            when : "!CLK&D";
        }
        leakage_power () {
            value : 0.0085;
            when : "CLK&!D";
        }
        leakage_power () {
            value : 9.1e-3;
        }
        area : 21.270400000;
        cell_footprint : "flop";
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            clock : "true";
            direction : input;
            fall_capacitance : 0.0017000000;
            rise_capacitance : 0.0019000000;
            timing () {
                related_pin : "CLK";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1800000000, 0.8300000000, 2.5000000000");
                }
                timing_type : "min_pulse_width";
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0200000000, 0.6000000000, 1.4000000000");
                    values("0.0600000000, 0.1700000000, 0.2600000000", \
                        "-0.0200000000, 0.0900000000, 0.1500000000", \
                        "-0.0400000000, 0.0500000000, 0.1100000000");
                }
                timing_type : setup_rising;
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            max_capacitance : 0.2000000000;
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1000000000, 1.5000000000");
                    index_2("0.0005000000, 0.0100000000, 0.2000000000");
                    values("0.2100000000, 0.2500000000, 0.6100000000", \
                        "0.3000000000, 0.3400000000, 0.7200000000", \
                        "0.4400000000, 0.4900000000, 0.9300000000");
                }
                cell_fall ("del_1_3_3") { /* rows by input_net_transition */
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.2");
                    values ("0.23, 0.27, 0.57", /* first row */ \
                        "0.31, 0.35, 0.69", \
                        "0.41, 0.46, 0.88")
                }
                rise_transition ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.5");
                    index_2("0.0005, 0.01, 0.2");
                    values("0.02, 0.05, 0.98", "0.03, 0.06, 0.99", "0.04, 0.07, 1.01");
                }
            }
        }
    }

}
