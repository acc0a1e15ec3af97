* Fanout-of-four delay of sky130_fd_sc_hd__inv_1: six inverters in series, every output loaded by three more
{{models}}
.include "{{netlist}}"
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
Vin n0 0 pwl(0 0 {start} 0 {start+ramp} {vdd} {edge_fall} {vdd} {edge_fall+ramp} 0)

* CHAIN
Xstage1 n0 VGND VNB VPB VPWR n1 sky130_fd_sc_hd__inv_1
Xstage2 n1 VGND VNB VPB VPWR n2 sky130_fd_sc_hd__inv_1
Xstage3 n2 VGND VNB VPB VPWR n3 sky130_fd_sc_hd__inv_1
Xstage4 n3 VGND VNB VPB VPWR n4 sky130_fd_sc_hd__inv_1
Xstage5 n4 VGND VNB VPB VPWR n5 sky130_fd_sc_hd__inv_1
Xstage6 n5 VGND VNB VPB VPWR n6 sky130_fd_sc_hd__inv_1

* LOADS
* Three separate instances a stage, whose outputs go nowhere.
Xload_n1a n1 VGND VNB VPB VPWR open_n1a sky130_fd_sc_hd__inv_1
Xload_n1b n1 VGND VNB VPB VPWR open_n1b sky130_fd_sc_hd__inv_1
Xload_n1c n1 VGND VNB VPB VPWR open_n1c sky130_fd_sc_hd__inv_1
Xload_n2a n2 VGND VNB VPB VPWR open_n2a sky130_fd_sc_hd__inv_1
Xload_n2b n2 VGND VNB VPB VPWR open_n2b sky130_fd_sc_hd__inv_1
Xload_n2c n2 VGND VNB VPB VPWR open_n2c sky130_fd_sc_hd__inv_1
Xload_n3a n3 VGND VNB VPB VPWR open_n3a sky130_fd_sc_hd__inv_1
Xload_n3b n3 VGND VNB VPB VPWR open_n3b sky130_fd_sc_hd__inv_1
Xload_n3c n3 VGND VNB VPB VPWR open_n3c sky130_fd_sc_hd__inv_1
Xload_n4a n4 VGND VNB VPB VPWR open_n4a sky130_fd_sc_hd__inv_1
Xload_n4b n4 VGND VNB VPB VPWR open_n4b sky130_fd_sc_hd__inv_1
Xload_n4c n4 VGND VNB VPB VPWR open_n4c sky130_fd_sc_hd__inv_1
Xload_n5a n5 VGND VNB VPB VPWR open_n5a sky130_fd_sc_hd__inv_1
Xload_n5b n5 VGND VNB VPB VPWR open_n5b sky130_fd_sc_hd__inv_1
Xload_n5c n5 VGND VNB VPB VPWR open_n5c sky130_fd_sc_hd__inv_1
Xload_n6a n6 VGND VNB VPB VPWR open_n6a sky130_fd_sc_hd__inv_1
Xload_n6b n6 VGND VNB VPB VPWR open_n6b sky130_fd_sc_hd__inv_1
Xload_n6c n6 VGND VNB VPB VPWR open_n6c sky130_fd_sc_hd__inv_1

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran delay_rise trig v(n3) val={{v_half}} fall=1 targ v(n4) val={{v_half}} rise=1
meas tran delay_fall trig v(n3) val={{v_half}} rise=1 td={{edge_fall}} targ v(n4) val={{v_half}} fall=1 td={{edge_fall}}
* END POINT
.endc
.end
