// Two flops, a transparent latch and a third flop on one clock, the design of the timed-path check.
module paths (CLK, D, GATE, Q);
  input CLK;
  input D;
  input GATE;
  output Q;

  wire launch;
  wire latch_d;
  wire latch_q;

  sky130_fd_sc_hd__dfxtp_2 U1 (.CLK(CLK), .D(D), .Q(launch));
  sky130_fd_sc_hd__dfxtp_2 U2 (.CLK(CLK), .D(launch), .Q(latch_d));
  sky130_fd_sc_hd__dlxtp_1 L1 (.GATE(GATE), .D(latch_d), .Q(latch_q));
  sky130_fd_sc_hd__dfxtp_2 U3 (.CLK(CLK), .D(latch_q), .Q(Q));
endmodule
