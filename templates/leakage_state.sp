* State of a rising-edge flop or a latch set by an earlier clock or enable edge: the voltage of every inner net at the end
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
Vclock {{clock}} 0 pwl(0 0 {t1} 0 {t1+set_rise} {vdd} {t2} {vdd} {t2+set_fall} {clock_side*vdd})
Vdata {{data}} 0 pwl(0 {stored*vdd} {t2+2*set_fall} {stored*vdd} {t2+2*set_fall+set_data} {data_side*vdd})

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
