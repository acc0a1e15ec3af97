* Input pin charge of a rising-edge flop or a latch open high: the state is set by an earlier clock or enable edge, then one pin moves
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
* Data holds the stored level, moves to its side level two falling ramps after t2 and makes its last move at t3.
* A latch enable that stays high from t1 passes that side level on, which then is the stored one.
Vclock {{clock}} 0 pwl(0 0 {t1} 0 {t1+set_rise} {vdd} {t2} {vdd} {t2+set_fall} {clock_side*vdd} {t3} {clock_side*vdd} {t3+clock_ramp} {clock_last*vdd})
Vdata {{data}} 0 pwl(0 {stored*vdd} {t2+2*set_fall} {stored*vdd} {t2+2*set_fall+set_data} {data_side*vdd} {t3} {data_side*vdd} {t3+data_ramp} {data_last*vdd})

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
{{loads}}

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran charge_clock integ i(Vclock) from={{t3}} to={{tstop}}
meas tran charge_data integ i(Vdata) from={{t3}} to={{tstop}}
meas tran q_before find v({{output}}) at={{t3}}
* END POINT
.endc
.end
