* Standing power of a rising-edge flop or a latch: DC operating point started from the voltages of a clocked transient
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

* INPUTS
{{sources}}

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
{{loads}}

* STATE
* Every fallback of ngspice after the Newton iteration (gmin stepping, source stepping, a transient
* operating point) starts again from zero volts and can settle in the other stored level.
{{nodesets}}
* REFUSE gmin stepping
* REFUSE source stepping
* REFUSE transient op started

.control
* POINT
op
let i_vpwr = i(Vvpwr)
let i_vpb = i(Vvpb)
let i_vgnd = i(Vvgnd)
let i_vnb = i(Vvnb)
{{measures}}
* END POINT
.endc
.end
