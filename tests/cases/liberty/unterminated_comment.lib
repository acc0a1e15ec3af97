library ("unterminated_comment") {
    time_unit : "1ns";
    /* wire load tables
    cell ("flop") {
        area : 21.2704;
    }
}
