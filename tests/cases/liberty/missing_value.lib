library ("missing_value") {
    time_unit : ;
}
