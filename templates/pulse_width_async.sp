* Low pulse width of an asynchronous pin asserted low: a clock edge stores the value that the pin does not force, the clock and data take the levels of the state, and a low pulse on the pin must force its value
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
* The clock stays high after its first edge where clock_end is 1, and falls at close where it is 0.
* A pulse narrower than its ramps never reaches ground; top_share and down_share are then its depth
* below vdd at the bottom and halfway back.
Vclock {{clock}} 0 pwl(0 0 {first} 0 {first+set_rise} {vdd} {close} {vdd} {close+set_fall} {clock_end*vdd})
Vdata {{data}} 0 pwl(0 {old*vdd} {move} {old*vdd} {move+data_ramp} {new*vdd})
Vpulse {{pin}} 0 pwl(0 {vdd} {open} {vdd} {top} {(1-top_share)*vdd} {down} {(1-down_share)*vdd} {gone} {vdd})
{{side_sources}}

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
Cload {{output}} 0 {load}
{{side_loads}}

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran measured_width trig v({{pin}}) val={{v_in_fall}} fall=1 td={{open}} targ v({{pin}}) val={{v_in_rise}} rise=1 td={{open}}
meas tran q_before find v({{output}}) at={{open}}
meas tran q_end find v({{output}}) at={{read}}
meas tran q_low min v({{output}}) from={{gone}} to={{read}}
meas tran q_high max v({{output}}) from={{gone}} to={{read}}
* END POINT
.endc
.end
