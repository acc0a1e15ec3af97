* Bench without a solution once v(a) rises past 0, so its transient stops with a time step too small
{{params}}
V1 a 0 pwl(0 -0.5 1n -0.5 2n {vh})
B1 b 0 V = (v(a) + v(b)) > 1 ? 0 : 1
R1 b 0 1k

.control
* POINT
tran {{tstep}} 3n
meas tran y find v(b) at=0.5n
* END POINT
.endc
.end
