// Rising-edge flop with an active-low asynchronous reset.
module reset_flop (
    input  clock,
    input  reset_n,
    input  d,
    output reg q
);
    always @(posedge clock or negedge reset_n)
        if (!reset_n)
            q <= 1'b0;
        else
            q <= d;
endmodule
