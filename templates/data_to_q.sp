* Data-to-Q of a transparent latch: the enable opens and stays high, then the data falls and rises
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
Venable {{enable}} 0 pwl(0 0 {start} 0 {start+enable_ramp} {vdd})
Vdata {{data}} 0 pwl(0 {vdd} {first} {vdd} {first+data_fall_ramp} 0 {second} 0 {second+data_rise_ramp} {vdd})
{{side_sources}}

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
Cload {{output}} 0 {load}
{{side_loads}}

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran cell_fall trig v({{data}}) val={{v_data_fall}} {{data_edge_fall}}=1 td={{edge_fall}} targ v({{output}}) val={{v_out_fall}} fall=1 td={{edge_fall}}
meas tran fall_transition trig v({{output}}) val={{v_fall_high}} fall=1 td={{edge_fall}} targ v({{output}}) val={{v_fall_low}} fall=1 td={{edge_fall}}
meas tran cell_rise trig v({{data}}) val={{v_data_rise}} {{data_edge_rise}}=1 td={{edge_rise}} targ v({{output}}) val={{v_out_rise}} rise=1 td={{edge_rise}}
meas tran rise_transition trig v({{output}}) val={{v_rise_low}} rise=1 td={{edge_rise}} targ v({{output}}) val={{v_rise_high}} rise=1 td={{edge_rise}}
meas tran q_before find v({{output}}) at={{first}}
meas tran enable_low min v({{enable}}) from={{first}} to={{tstop}}
* END POINT
.endc
.end
