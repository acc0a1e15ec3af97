* Second setup and hold bench of a transparent-high latch: one data move sets the prior level, and the closing edge stays put while the data edge moves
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
* The enable is high from the start. The data pin moves from its opposite level to its prior one at
* least 3 ns before the tested edges, then to its next level at the offset, and after a setup back to
* the prior level once the latch has closed, which a stored level must not follow.
Vgate {{clock}} 0 pwl(0 {vdd} {edge} {vdd} {edge+clk_ramp} 0)
Vd {{data}} 0 pwl(0 {dc_level*vdd} {data_set} {dc_level*vdd} {data_set+set_data} {prior*vdd} {data_edge} {prior*vdd} {data_edge+data_ramp} {next*vdd} {data_back} {next*vdd} {data_back+set_data} {last*vdd})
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
