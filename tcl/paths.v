// Two flops, a transparent latch, a third flop and a reset flop launching into a set flop on one clock, the design of the timed-path check.
module paths (CLK, D, GATE, RESET_B, SET_B, Q, set_q, set_q_n);
  input CLK;
  input D;
  input GATE;
  input RESET_B;
  input SET_B;
  output Q;
  output set_q;
  output set_q_n;

  wire launch;
  wire latch_d;
  wire latch_q;
  wire reset_q;

  sky130_fd_sc_hd__dfxtp_2 U1 (.CLK(CLK), .D(D), .Q(launch));
  sky130_fd_sc_hd__dfxtp_2 U2 (.CLK(CLK), .D(launch), .Q(latch_d));
  sky130_fd_sc_hd__dlxtp_1 L1 (.GATE(GATE), .D(latch_d), .Q(latch_q));
  sky130_fd_sc_hd__dfxtp_2 U3 (.CLK(CLK), .D(latch_q), .Q(Q));
  sky130_fd_sc_hd__dfrtp_1 R1 (.CLK(CLK), .D(D), .RESET_B(RESET_B), .Q(reset_q));
  sky130_fd_sc_hd__dfsbp_1 S1 (.CLK(CLK), .D(reset_q), .SET_B(SET_B), .Q(set_q), .Q_N(set_q_n));
endmodule
