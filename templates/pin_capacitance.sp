* Input pin charge of a rising-edge flop or a latch open high: the state is set by an earlier clock or enable edge and, where it asserts one, an asynchronous pin, then one pin moves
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
* Data starts at the level that the clock stores and an asynchronous pin starts idle. Each moves to its
* side level two falling ramps after t2 and makes its last move at t3.
* A latch enable that stays high from t1 passes the data's side level on, which then is the stored one.
{{sources}}

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
{{loads}}

.control
* POINT
tran {{tstep}} {{tstop}}
{{measures}}
* END POINT
.endc
.end
