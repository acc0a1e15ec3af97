* High pulse width of a latch enable or a rising-edge flop clock: a first pulse stores the old level, the data moves while the cell holds it, and a second pulse must store the new level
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
* A second pulse narrower than its ramps never reaches the supply; top and down are then on its two sides.
Vclock {{clock}} 0 pwl(0 0 {first} 0 {first+set_rise} {vdd} {close} {vdd} {close+set_fall} 0 {open} 0 {top} {top_share*vdd} {down} {down_share*vdd} {gone} 0)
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
meas tran measured_width trig v({{clock}}) val={{v_in_rise}} rise=1 td={{open}} targ v({{clock}}) val={{v_in_fall}} fall=1 td={{open}}
meas tran q_before find v({{output}}) at={{open}}
meas tran q_end find v({{output}}) at={{read}}
meas tran q_low min v({{output}}) from={{gone}} to={{read}}
meas tran q_high max v({{output}}) from={{gone}} to={{read}}
* END POINT
.endc
.end
