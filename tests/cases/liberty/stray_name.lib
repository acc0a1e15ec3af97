library ("stray_name") {
    time_unit : "1ns";
    cell ("flop") {
        area : 21.2704;
        pin
    }
}
