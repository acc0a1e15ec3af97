library ("stray_token") {
    time_unit : "1ns";
    cell ("flop") {
        area : 21.2704 um2;
    }
}
