/* Test case of the mapping and timed-path checks. The interface, function and storage group follow
   the cell; every table is a made-up constant that no simulation gave. */
library ("case_dfrtp_1") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_voltage : 1.8;
    nom_temperature : 25;

    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25;
        cell_footprint : "sky130_fd_sc_hd__dfrtp";
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.002;
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("RESET_B") {
            direction : "input";
            capacitance : 0.003;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_rise (scalar) { values ("0.4"); }
                rise_transition (scalar) { values ("0.06"); }
                cell_fall (scalar) { values ("0.45"); }
                fall_transition (scalar) { values ("0.05"); }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "clear";
                timing_sense : "positive_unate";
                cell_fall (scalar) { values ("0.5"); }
                fall_transition (scalar) { values ("0.05"); }
            }
        }
    }
}
