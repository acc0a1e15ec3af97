// Transparent-high latch with an enable.
module latch (
    input  enable,
    input  d,
    output reg q
);
    always @*
        if (enable)
            q = d;
endmodule
