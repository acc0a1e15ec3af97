* Input pin capacitance by the delay of a resistor into the pin and into a known capacitor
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
* Same sequence as the charge bench; the measured pin is driven through the resistor.
{{sources}}

* REFERENCE
Vreference reference_drive 0 pwl(0 0 {t3} 0 {t3+step} {vdd})
Rreference reference_drive reference {ohms}
Creference reference 0 {reference_farads}

* DEVICE UNDER TEST
Xdut {{ports}} {{cell}}

* LOADS
{{loads}}

.control
* POINT
tran {{tstep}} {{tstop}}
meas tran pin_delay trig v(reference_drive) val={{v_half}} rise=1 td={{t3}} targ v({{pin}}) val={{v_half}} {{edge}}=1 td={{t3}}
meas tran reference_delay trig v(reference_drive) val={{v_half}} rise=1 td={{t3}} targ v(reference) val={{v_half}} rise=1 td={{t3}}
* END POINT
.endc
.end
