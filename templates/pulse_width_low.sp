* Low pulse width of a rising-edge flop clock: a first rising edge stores the old level, the data moves while the clock is high, and the rising edge that ends a low pulse must store the new level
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
* The clock stays high from its first edge to the end, but for the measured pulse. A pulse narrower
* than its ramps never reaches ground; top_share and down_share are then its depth below vdd at the
* bottom and halfway back.
Vclock {{clock}} 0 pwl(0 0 {first} 0 {first+set_rise} {vdd} {open} {vdd} {top} {(1-top_share)*vdd} {down} {(1-down_share)*vdd} {gone} {vdd})
Vdata {{data}} 0 pwl(0 {old*vdd} {move} {old*vdd} {move+data_ramp} {new*vdd})
{{side_sources}}

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
Cload {{output}} 0 {load}
{{side_loads}}

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran measured_width trig v({{clock}}) val={{v_in_fall}} fall=1 td={{open}} targ v({{clock}}) val={{v_in_rise}} rise=1 td={{open}}
meas tran q_before find v({{output}}) at={{open}}
meas tran q_end find v({{output}}) at={{read}}
meas tran q_low min v({{output}}) from={{gone}} to={{read}}
meas tran q_high max v({{output}}) from={{gone}} to={{read}}
* END POINT
.endc
.end
