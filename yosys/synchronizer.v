// Two-flop synchronizer of an asynchronous input.
module synchronizer (
    input  clock,
    input  async_in,
    output reg sync_out
);
    reg meta;

    always @(posedge clock) begin
        meta <= async_in;
        sync_out <= meta;
    end
endmodule
