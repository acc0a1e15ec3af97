name = "sky130_fd_sc_hd__dfxtp_2"
footprint = "sky130_fd_sc_hd__dfxtp"
supplies = { VPWR = "vdd", VPB = "vdd", VGND = "0", VNB = "0" }

[ff]
state = "IQ"
inverted = "IQ_N"
clocked_on = "CLK"
next_state = "D"

[[pin]]
name = "CLK"
direction = "input"
clock = true
role = "clock"

[[pin]]
name = "D"
direction = "input"
role = "data"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"
role = "output"

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
data = "D"
