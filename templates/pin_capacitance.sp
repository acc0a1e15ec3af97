* Input pin charge of a rising-edge flop: the state is set by an earlier clock edge, then one pin moves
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
* The clock captures the stored level at t1, takes its side level at t2 and makes its last move at t3.
* Data holds the stored level, moves to its side level at t2 plus one ramp and makes its last move at t3.
Vclock {{clock}} 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} {clock_side*vdd} {t3} {clock_side*vdd} {t3+clock_ramp} {clock_last*vdd})
Vdata {{data}} 0 pwl(0 {stored*vdd} {t2+2*ramp} {stored*vdd} {t2+3*ramp} {data_side*vdd} {t3} {data_side*vdd} {t3+data_ramp} {data_last*vdd})

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
{{loads}}

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran charge_clock integ i(Vclock) from={{t3}} to={{tstop}}
meas tran charge_data integ i(Vdata) from={{t3}} to={{tstop}}
* END POINT
.endc
.end
