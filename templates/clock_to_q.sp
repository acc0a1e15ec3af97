* Clock-to-Q of a rising-edge flop: the second clock edge carries data low, the third data high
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
Vclock {{clock}} 0 pulse(0 {vdd} {start} {clk_rise_ramp} {clk_fall_ramp} {period/2-clk_rise_ramp} {period})
Vdata {{data}} 0 pwl(0 {vdd} {start+0.75*period} {vdd} {start+0.75*period+data_fall_ramp} 0 {start+1.75*period} 0 {start+1.75*period+data_rise_ramp} {vdd})
{{side_sources}}

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
Cload {{output}} 0 {load}
{{side_loads}}

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran cell_fall trig v({{clock}}) val={{v_in_rise}} rise=1 td={{edge_fall}} targ v({{output}}) val={{v_out_fall}} fall=1 td={{edge_fall}}
meas tran fall_transition trig v({{output}}) val={{v_fall_high}} fall=1 td={{edge_fall}} targ v({{output}}) val={{v_fall_low}} fall=1 td={{edge_fall}}
meas tran cell_rise trig v({{clock}}) val={{v_in_rise}} rise=1 td={{edge_rise}} targ v({{output}}) val={{v_out_rise}} rise=1 td={{edge_rise}}
meas tran rise_transition trig v({{output}}) val={{v_rise_low}} rise=1 td={{edge_rise}} targ v({{output}}) val={{v_rise_high}} rise=1 td={{edge_rise}}
* END POINT
.endc
.end
