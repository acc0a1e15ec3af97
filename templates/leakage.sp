* Standing supply current of a rising-edge flop in one state, set by an earlier clock edge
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
Vclock {{clock}} 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} {clock_side*vdd})
Vdata {{data}} 0 pwl(0 {stored*vdd} {t2+2*ramp} {stored*vdd} {t2+3*ramp} {data_side*vdd})

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
{{loads}}

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran i_vpwr avg i(Vvpwr) from={{window}} to={{tstop}}
meas tran i_vpb avg i(Vvpb) from={{window}} to={{tstop}}
meas tran i_vgnd avg i(Vvgnd) from={{window}} to={{tstop}}
meas tran i_vnb avg i(Vvnb) from={{window}} to={{tstop}}
meas tran i_clock avg i(Vclock) from={{window}} to={{tstop}}
meas tran i_data avg i(Vdata) from={{window}} to={{tstop}}
* END POINT
.endc
.end
