// Rising-edge flop with an active-low asynchronous set.
module set_flop (
    input  clock,
    input  set_n,
    input  d,
    output reg q
);
    always @(posedge clock or negedge set_n)
        if (!set_n)
            q <= 1'b1;
        else
            q <= d;
endmodule
