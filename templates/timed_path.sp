* Timed paths of tcl/paths.v: U1 launches into U2, whose Q passes the open latch L1 to U3, all on CLK
{{models}}
.include "{{netlist}}"
.include "{{latch}}"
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
* so launch rises at edge 1 and falls at edge 2, and latch_q rises at edge 2 and falls at edge 3.
Vclock CLK 0 pulse(0 {vdd} {start} {clk_rise_ramp} {clk_fall_ramp} {period/2-clk_rise_ramp} {period})
Vdata D 0 pwl(0 0 {start+0.75*period} 0 {start+0.75*period+data_rise_ramp} {vdd} {start+1.75*period} {vdd} {start+1.75*period+data_fall_ramp} 0)
Vgate GATE 0 {vdd}

* PATH
XU1 CLK D VGND VNB VPB VPWR launch sky130_fd_sc_hd__dfxtp_2
XU2 CLK launch VGND VNB VPB VPWR latch_d sky130_fd_sc_hd__dfxtp_2
XL1 latch_d GATE VGND VNB VPB VPWR latch_q sky130_fd_sc_hd__dlxtp_1
XU3 CLK latch_q VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfxtp_2

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran u2_d_rise trig v(CLK) val={{v_in_rise}} rise=1 td={{edge_1}} targ v(launch) val={{v_out_rise}} rise=1 td={{edge_1}}
meas tran u2_d_fall trig v(CLK) val={{v_in_rise}} rise=1 td={{edge_2}} targ v(launch) val={{v_out_fall}} fall=1 td={{edge_2}}
meas tran l1_q_rise trig v(CLK) val={{v_in_rise}} rise=1 td={{edge_2}} targ v(latch_q) val={{v_out_rise}} rise=1 td={{edge_2}}
meas tran l1_q_fall trig v(CLK) val={{v_in_rise}} rise=1 td={{edge_3}} targ v(latch_q) val={{v_out_fall}} fall=1 td={{edge_3}}
* END POINT
.endc
.end
