library ("missing_brace") {
    time_unit : "1ns";
    cell ("flop") {
        pin ("CLK") {
            direction : "input";
            clock : "true";
        pin ("D") {
            direction : "input";
        }
    }
}
