* Ring oscillator of eleven sky130_fd_sc_hd__inv_1 stages, every output loaded by three more inverters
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

* RING
Xstage1 r11 VGND VNB VPB VPWR r1 sky130_fd_sc_hd__inv_1
Xstage2 r1 VGND VNB VPB VPWR r2 sky130_fd_sc_hd__inv_1
Xstage3 r2 VGND VNB VPB VPWR r3 sky130_fd_sc_hd__inv_1
Xstage4 r3 VGND VNB VPB VPWR r4 sky130_fd_sc_hd__inv_1
Xstage5 r4 VGND VNB VPB VPWR r5 sky130_fd_sc_hd__inv_1
Xstage6 r5 VGND VNB VPB VPWR r6 sky130_fd_sc_hd__inv_1
Xstage7 r6 VGND VNB VPB VPWR r7 sky130_fd_sc_hd__inv_1
Xstage8 r7 VGND VNB VPB VPWR r8 sky130_fd_sc_hd__inv_1
Xstage9 r8 VGND VNB VPB VPWR r9 sky130_fd_sc_hd__inv_1
Xstage10 r9 VGND VNB VPB VPWR r10 sky130_fd_sc_hd__inv_1
Xstage11 r10 VGND VNB VPB VPWR r11 sky130_fd_sc_hd__inv_1

* LOADS
* Three separate instances a stage, whose outputs go nowhere.
Xload_r1a r1 VGND VNB VPB VPWR open_r1a sky130_fd_sc_hd__inv_1
Xload_r1b r1 VGND VNB VPB VPWR open_r1b sky130_fd_sc_hd__inv_1
Xload_r1c r1 VGND VNB VPB VPWR open_r1c sky130_fd_sc_hd__inv_1
Xload_r2a r2 VGND VNB VPB VPWR open_r2a sky130_fd_sc_hd__inv_1
Xload_r2b r2 VGND VNB VPB VPWR open_r2b sky130_fd_sc_hd__inv_1
Xload_r2c r2 VGND VNB VPB VPWR open_r2c sky130_fd_sc_hd__inv_1
Xload_r3a r3 VGND VNB VPB VPWR open_r3a sky130_fd_sc_hd__inv_1
Xload_r3b r3 VGND VNB VPB VPWR open_r3b sky130_fd_sc_hd__inv_1
Xload_r3c r3 VGND VNB VPB VPWR open_r3c sky130_fd_sc_hd__inv_1
Xload_r4a r4 VGND VNB VPB VPWR open_r4a sky130_fd_sc_hd__inv_1
Xload_r4b r4 VGND VNB VPB VPWR open_r4b sky130_fd_sc_hd__inv_1
Xload_r4c r4 VGND VNB VPB VPWR open_r4c sky130_fd_sc_hd__inv_1
Xload_r5a r5 VGND VNB VPB VPWR open_r5a sky130_fd_sc_hd__inv_1
Xload_r5b r5 VGND VNB VPB VPWR open_r5b sky130_fd_sc_hd__inv_1
Xload_r5c r5 VGND VNB VPB VPWR open_r5c sky130_fd_sc_hd__inv_1
Xload_r6a r6 VGND VNB VPB VPWR open_r6a sky130_fd_sc_hd__inv_1
Xload_r6b r6 VGND VNB VPB VPWR open_r6b sky130_fd_sc_hd__inv_1
Xload_r6c r6 VGND VNB VPB VPWR open_r6c sky130_fd_sc_hd__inv_1
Xload_r7a r7 VGND VNB VPB VPWR open_r7a sky130_fd_sc_hd__inv_1
Xload_r7b r7 VGND VNB VPB VPWR open_r7b sky130_fd_sc_hd__inv_1
Xload_r7c r7 VGND VNB VPB VPWR open_r7c sky130_fd_sc_hd__inv_1
Xload_r8a r8 VGND VNB VPB VPWR open_r8a sky130_fd_sc_hd__inv_1
Xload_r8b r8 VGND VNB VPB VPWR open_r8b sky130_fd_sc_hd__inv_1
Xload_r8c r8 VGND VNB VPB VPWR open_r8c sky130_fd_sc_hd__inv_1
Xload_r9a r9 VGND VNB VPB VPWR open_r9a sky130_fd_sc_hd__inv_1
Xload_r9b r9 VGND VNB VPB VPWR open_r9b sky130_fd_sc_hd__inv_1
Xload_r9c r9 VGND VNB VPB VPWR open_r9c sky130_fd_sc_hd__inv_1
Xload_r10a r10 VGND VNB VPB VPWR open_r10a sky130_fd_sc_hd__inv_1
Xload_r10b r10 VGND VNB VPB VPWR open_r10b sky130_fd_sc_hd__inv_1
Xload_r10c r10 VGND VNB VPB VPWR open_r10c sky130_fd_sc_hd__inv_1
Xload_r11a r11 VGND VNB VPB VPWR open_r11a sky130_fd_sc_hd__inv_1
Xload_r11b r11 VGND VNB VPB VPWR open_r11b sky130_fd_sc_hd__inv_1
Xload_r11c r11 VGND VNB VPB VPWR open_r11c sky130_fd_sc_hd__inv_1

* START
* The operating point is solved with r11 held low, which sets every other stage, and the ring is
* released at time zero.
.ic v(r11)=0

.control
* POINT
tran {{tstep}} {{tstop}}
* The first three periods are skipped while the ring settles.
meas tran period trig v(r1) val={{v_half}} rise=4 targ v(r1) val={{v_half}} rise=5
* END POINT
.endc
.end
