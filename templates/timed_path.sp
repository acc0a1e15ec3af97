* Timed paths of tcl/paths.v: U1 launches into U2, whose Q passes the open latch L1 to U3, and R1 launches into S1, all on CLK
{{models}}
.include "{{netlist}}"
.include "{{latch}}"
.include "{{reset}}"
.include "{{set}}"
.temp {{temp}}
.option {{options}}
.param vdd={{vdd}}
{{params}}

* SUPPLIES
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0

* STIMULUS
* The clock edges start at start + k * period. D is 0 at edge 0, 1 at edge 1 and 0 from edge 2 on,
* so launch and reset_q rise at edge 1 and fall at edge 2, and latch_q rises at edge 2 and falls at
* edge 3. RESET_B and SET_B stay idle.
Vclock CLK 0 pulse(0 {vdd} {start} {clk_rise_ramp} {clk_fall_ramp} {period/2-clk_rise_ramp} {period})
Vdata D 0 pwl(0 0 {start+0.75*period} 0 {start+0.75*period+data_rise_ramp} {vdd} {start+1.75*period} {vdd} {start+1.75*period+data_fall_ramp} 0)
Vgate GATE 0 {vdd}
{{idle}}

* PATH
* Q and Q_N of S1 drive the output ports of the design and no other load, as in OpenSTA.
XU1 CLK D VGND VNB VPB VPWR launch sky130_fd_sc_hd__dfxtp_2
XU2 CLK launch VGND VNB VPB VPWR latch_d sky130_fd_sc_hd__dfxtp_2
XL1 latch_d GATE VGND VNB VPB VPWR latch_q sky130_fd_sc_hd__dlxtp_1
XU3 CLK latch_q VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfxtp_2
XR1 CLK D RESET_B VGND VNB VPB VPWR reset_q sky130_fd_sc_hd__dfrtp_1
XS1 CLK reset_q SET_B VGND VNB VPB VPWR set_q set_q_n sky130_fd_sc_hd__dfsbp_1

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran u2_d_rise trig v(CLK) val={{v_in_rise}} rise=1 td={{edge_1}} targ v(launch) val={{v_out_rise}} rise=1 td={{edge_1}}
meas tran u2_d_fall trig v(CLK) val={{v_in_rise}} rise=1 td={{edge_2}} targ v(launch) val={{v_out_fall}} fall=1 td={{edge_2}}
meas tran l1_q_rise trig v(CLK) val={{v_in_rise}} rise=1 td={{edge_2}} targ v(latch_q) val={{v_out_rise}} rise=1 td={{edge_2}}
meas tran l1_q_fall trig v(CLK) val={{v_in_rise}} rise=1 td={{edge_3}} targ v(latch_q) val={{v_out_fall}} fall=1 td={{edge_3}}
meas tran s1_d_rise trig v(CLK) val={{v_in_rise}} rise=1 td={{edge_1}} targ v(reset_q) val={{v_out_rise}} rise=1 td={{edge_1}}
meas tran s1_d_fall trig v(CLK) val={{v_in_rise}} rise=1 td={{edge_2}} targ v(reset_q) val={{v_out_fall}} fall=1 td={{edge_2}}
* END POINT
.endc
.end
