cell ("flop") {
    area : 21.2704;
}
