library ("bad_arguments") {
    voltage_map("VPWR" 1.8);
}
