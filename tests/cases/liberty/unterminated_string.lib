library ("unterminated_string") {
    time_unit : "1ns";
    cell ("flop") {
        pin ("Q") {
            function : "IQ;
        }
    }
}
