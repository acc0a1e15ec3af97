* Second setup, hold, recovery and removal bench of a rising-edge flop: a clock pulse and one move of the constrained pin set the state, and the clock edge stays put while the pin's edge moves
{{models}}
.include "{{netlist}}"
.temp {{temp}}
.option {{options}}
.param vdd={{vdd}}
{{params}}

* SUPPLIES
Vpwr VPWR 0 {vdd}
Vpb VPB 0 {vdd}
Vgnd VGND 0 0
Vnb VNB 0 0

* STIMULUS
* The pulse stores the level that the tested edge must change, and the data pin moves from its
* opposite level to its prior one before the pulse (setup) or after it (hold). The tested clock edge
* sits at least 3 ns after both, at the same time for every offset of one check point. For recovery
* and removal the asynchronous pin takes the data pin's place and asserts by that move, and the data
* pin is held by a side source.
Vclk {{clock}} 0 pwl(0 0 {pulse_on} 0 {pulse_on+set_rise} {vdd} {pulse_off} {vdd} {pulse_off+set_fall} 0 {edge} 0 {edge+clk_ramp} {vdd})
Vd {{data}} 0 pwl(0 {dc_level*vdd} {data_set} {dc_level*vdd} {data_set+set_data} {prior*vdd} {data_edge} {prior*vdd} {data_edge+data_ramp} {next*vdd})
{{side_sources}}

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
Cq {{output}} 0 {load}
{{side_loads}}

.control
* POINT
tran {{tstep}} {{tstop}} 0 {{tstep}}
meas tran q_before find v({{output}}) at={{window}}
meas tran q_cross when v({{output}})={{v_q}} cross=last td={{window}}
meas tran q_final avg v({{output}}) from={{average_from}} to={{tstop}}
meas tran q_min min v({{output}}) from={{window}} to={{tstop}}
meas tran q_max max v({{output}}) from={{window}} to={{tstop}}
* END POINT
.endc
.end
