* State of a rising-edge flop or a latch set by an earlier clock or enable edge and, where it asserts one, an asynchronous pin: the voltage of every inner net at the end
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
* The clock stores at t1 and takes its side level at t2, every other input from two falling ramps after t2.
{{sources}}

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
{{loads}}

.control
* POINT
tran {{tstep}} {{tstop}}
{{node_measures}}
* END POINT
.endc
.end
