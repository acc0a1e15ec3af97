library ("trailing_comma") {
    voltage_map("VPWR", 1.8, );
}
