* Setup and hold of a transparent-high latch: the data pin moves near the closing edge of the enable, then moves back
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
* The enable is high from the start, so the output follows the pin. The pin moves to its prior level
* at least 2 ns before the tested edges, because an internal node of the latch settles over
* nanoseconds, then to its final level at the offset from the closing edge, and takes its last level
* once the latch is closed, which a passing capture must not pass on. The edges that only set a state
* take the ramp of the grid's first data slew.
Vclock {{clock}} 0 pwl(0 {vdd} {capture} {vdd} {capture+clk_ramp} 0)
Vdata {{data}} 0 pwl(0 {start*vdd} {before} {start*vdd} {before+set_data} {prior*vdd} {move} {prior*vdd} {move+data_ramp} {final*vdd} {back} {final*vdd} {back+set_data} {last*vdd})
{{side_sources}}

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
Cload {{output}} 0 {load}
{{side_loads}}

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran delay_rise trig v({{data}}) val={{v_data_rise}} rise=1 td={{move}} targ v({{output}}) val={{v_output_rise}} rise=last td={{move}}
meas tran delay_fall trig v({{data}}) val={{v_data_fall}} fall=1 td={{move}} targ v({{output}}) val={{v_output_fall}} fall=last td={{move}}
meas tran closing_rise trig v({{clock}}) val={{v_clock}} fall=1 td={{capture}} targ v({{output}}) val={{v_output_rise}} rise=last td={{move}}
meas tran closing_fall trig v({{clock}}) val={{v_clock}} fall=1 td={{capture}} targ v({{output}}) val={{v_output_fall}} fall=last td={{move}}
meas tran q_end find v({{output}}) at={{read}}
meas tran q_low min v({{output}}) from={{capture}} to={{read}}
meas tran q_high max v({{output}}) from={{capture}} to={{read}}
* END POINT
.endc
.end
