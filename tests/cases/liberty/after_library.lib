library ("after_library") {
    time_unit : "1ns";
}
}
