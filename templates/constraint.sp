* Setup, hold, recovery and removal of a rising-edge flop: the first clock edge stores the other level, the constrained pin moves near the second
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
* The pin moves to the level that the first clock edge stores, takes its prior level and moves to its
* final level at the offset; the clock captures at its second edge. Every edge before the tested ones
* ends at least 2 ns before them, so the master has settled, and takes the ramps of the grid's first
* slews so that a slow point does not spend its time on them. A data pin takes its prior level while
* the clock is high. An asynchronous pin takes the data pin's place: it is idle at the first clock
* edge, asserts while the clock is high or after it has fallen, as the state asks, and the data pin is
* held by a side source. Q is watched from the earlier of the tested edges, because a release before
* the clock edge can move it. A side source drives its pin through 1 Ohm, because an ideal source on
* the reset pin of dfrtp_1 stopped the metastability tolerances at the capture edge.
Vclock {{clock}} 0 pwl(0 0 {first} 0 {first+set_rise} {vdd} {fall} {vdd} {fall+set_fall} 0 {capture} 0 {capture+clk_ramp} {vdd})
Vdata {{data}} 0 pwl(0 {start*vdd} {early} {start*vdd} {early+set_data} {stored*vdd} {before} {stored*vdd} {before+set_data} {prior*vdd} {move} {prior*vdd} {move+data_ramp} {final*vdd})
{{side_sources}}

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
Cload {{output}} 0 {load}
{{side_loads}}

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran delay_rise trig v({{clock}}) val={{v_clock}} rise=1 td={{capture}} targ v({{output}}) val={{v_output_rise}} rise=last td={{capture}}
meas tran delay_fall trig v({{clock}}) val={{v_clock}} rise=1 td={{capture}} targ v({{output}}) val={{v_output_fall}} fall=last td={{capture}}
meas tran q_end find v({{output}}) at={{read}}
meas tran q_low min v({{output}}) from={{watch}} to={{tstop}}
meas tran q_high max v({{output}}) from={{watch}} to={{tstop}}
* END POINT
.endc
.end
