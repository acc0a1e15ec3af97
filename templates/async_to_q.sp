* Clear or preset to an output: the clock stores data opposite the forced value and rests low or high, then the pin asserts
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
Vclock {{clock}} 0 pwl(0 0 {capture} 0 {capture+clk_rise_ramp} {vdd} {rest} {vdd} {rest+clk_fall_ramp} {clock_high*vdd})
Vdata {{data}} 0 {{data_level}}
Vpin {{pin}} 0 pwl(0 {{pin_idle}} {assertion} {{pin_idle}} {assertion+pin_ramp} {{pin_active}})
{{side_sources}}

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
Cload {{output}} 0 {load}
{{side_loads}}

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran delay trig v({{pin}}) val={{v_pin}} {{pin_edge}}=1 td={{assertion}} targ v({{output}}) val={{v_output}} {{output_edge}}=1 td={{assertion}}
meas tran transition trig v({{output}}) val={{v_transition_from}} {{output_edge}}=1 td={{assertion}} targ v({{output}}) val={{v_transition_to}} {{output_edge}}=1 td={{assertion}}
meas tran output_before find v({{output}}) at={{assertion}}
* END POINT
.endc
.end
