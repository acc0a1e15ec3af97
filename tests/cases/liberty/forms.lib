/* leading comment */
library (forms) {
    define(def_sim_opt,library,string);
    capacitive_load_unit(1.0000000000, "pf");
    technology ( "cmos" ) ;

    bare : top;
    expression : "!CLK&D";
    negative : -0.25;
    exponent : 9.1e-3;
    quoted_number : "1.8";
    table : "L L : - : L,L H : - : H";
    long_string : "first half \
second half";
    values("0.1, 0.2", \
        "0.3, 0.4");
    timing () { related_pin : "CLK" }
    empty_group ( ) { }
    fanout_length( 1, /* inside */ 23.2746);
    last : 1
}
