# Inner voltages that the state transient of imsettle measure --corner ff_n40C_1v95 --cells dfxtp_2 left
# for state !CLK&D&Q, as its operating point received them (.nodeset lines of the deck).
cell = "sky130_fd_sc_hd__dfxtp_2"
corner = "ff_n40C_1v95"
clock_high = false
data_high = true
stored = true

[voltages]
"xdut.a_1059_315#" = 1.708906e-6
"xdut.a_891_413#" = 1.949871e0
"xdut.a_193_47#" = 8.240166999999999e-8
"xdut.a_634_159#" = 1.95e0
"xdut.a_561_413#" = 1.050993e0
"xdut.a_27_47#" = 1.950013e0
"xdut.a_466_413#" = 1.610354e-8
"xdut.a_381_47#" = 1.301874e-8
"xdut.a_592_47#" = -2.020162e-11
"xdut.a_975_413#" = 1.949935e0
"xdut.a_1017_47#" = 1.383856e0
"Q" = 1.95e0
