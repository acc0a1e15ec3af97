# Findings at tt_025C_1v80

Made by `imsettle report --corner tt_025C_1v80 --cells dfxtp_2,dlxtp_1` from the extracted netlists with the combined device models (continuous, as the sign-off simulates).

## Clock-to-Q against the shipped tables

| cell | table | entries | median error | median of absolute errors |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | cell_rise | 49 | +0.2% | 1.9% |
| sky130_fd_sc_hd__dfxtp_2 | cell_fall | 49 | +4.3% | 4.3% |
| sky130_fd_sc_hd__dfxtp_2 | rise_transition | 49 | +6.3% | 6.3% |
| sky130_fd_sc_hd__dfxtp_2 | fall_transition | 49 | +0.8% | 2.7% |
| sky130_fd_sc_hd__dlxtp_1 | cell_rise | 98 | +5.6% | 5.6% |
| sky130_fd_sc_hd__dlxtp_1 | cell_fall | 98 | +5.3% | 5.3% |
| sky130_fd_sc_hd__dlxtp_1 | rise_transition | 98 | +13.3% | 13.3% |
| sky130_fd_sc_hd__dlxtp_1 | fall_transition | 98 | -1.7% | 3.7% |

The median of the absolute errors over all 588 entries is 5.02%.

## Pin capacitance

Our value is the largest over the states in which the pin moves.

| cell | pin | edge | shipped fF | measured fF | error |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | CLK | rise | 1.8770 | 2.0298 | +8.1% |
| sky130_fd_sc_hd__dfxtp_2 | CLK | fall | 1.6980 | 2.0303 | +19.6% |
| sky130_fd_sc_hd__dfxtp_2 | D | rise | 1.6740 | 1.8226 | +8.9% |
| sky130_fd_sc_hd__dfxtp_2 | D | fall | 1.6810 | 1.8226 | +8.4% |
| sky130_fd_sc_hd__dlxtp_1 | GATE | rise | 1.8220 | 1.9755 | +8.4% |
| sky130_fd_sc_hd__dlxtp_1 | GATE | fall | 1.6800 | 1.9760 | +17.6% |
| sky130_fd_sc_hd__dlxtp_1 | D | rise | 1.8500 | 2.0370 | +10.1% |
| sky130_fd_sc_hd__dlxtp_1 | D | fall | 1.6980 | 2.0377 | +20.0% |

## Leakage

| cell | state | shipped nW | measured nW | error |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | !CLK&!D&!Q | 0.0086 | 0.0192 | +124.3% |
| sky130_fd_sc_hd__dfxtp_2 | !CLK&!D&Q | 0.0079 | 0.0126 | +60.3% |
| sky130_fd_sc_hd__dfxtp_2 | !CLK&D&!Q | 0.0097 | 0.0209 | +114.1% |
| sky130_fd_sc_hd__dfxtp_2 | !CLK&D&Q | 0.0076 | 0.0141 | +85.1% |
| sky130_fd_sc_hd__dfxtp_2 | CLK&!D&!Q | 0.0086 | 0.0151 | +75.9% |
| sky130_fd_sc_hd__dfxtp_2 | CLK&!D&Q | 0.0080 | 0.0103 | +29.8% |
| sky130_fd_sc_hd__dfxtp_2 | CLK&D&!Q | 0.0096 | 0.0232 | +140.5% |
| sky130_fd_sc_hd__dfxtp_2 | CLK&D&Q | 0.0075 | 0.0183 | +142.9% |
| sky130_fd_sc_hd__dlxtp_1 | !GATE&!D&!Q | 0.0072 | 0.0098 | +37.2% |
| sky130_fd_sc_hd__dlxtp_1 | !GATE&!D&Q | 0.0076 | 0.0058 | -23.9% |
| sky130_fd_sc_hd__dlxtp_1 | !GATE&D&!Q | 0.0086 | 0.0124 | +43.3% |
| sky130_fd_sc_hd__dlxtp_1 | !GATE&D&Q | 0.0084 | 0.0082 | -2.2% |
| sky130_fd_sc_hd__dlxtp_1 | GATE&!D&!Q | 0.0073 | 0.0098 | +34.8% |
| sky130_fd_sc_hd__dlxtp_1 | GATE&D&Q | 0.0085 | 0.0082 | -3.9% |

## Pulse width

Our value is the shortest pulse, between its 50% crossings, after which the output keeps the new level that the data took before the pulse, the larger of the two levels stored. A low pulse of a flop clock ends with the rising edge that stores.

| cell | pin | level | slew ns | shipped ps | measured ps |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | CLK | high | 0.010 | 178.57 | 160.23 |
| sky130_fd_sc_hd__dfxtp_2 | CLK | high | 0.500 | 833.33 | 283.82 |
| sky130_fd_sc_hd__dfxtp_2 | CLK | high | 1.500 | 2500.00 | 355.35 |
| sky130_fd_sc_hd__dfxtp_2 | CLK | low | 0.010 | 209.33 | 220.93 |
| sky130_fd_sc_hd__dfxtp_2 | CLK | low | 0.500 | 833.33 | 503.62 |
| sky130_fd_sc_hd__dfxtp_2 | CLK | low | 1.500 | 2500.00 | 918.66 |
| sky130_fd_sc_hd__dlxtp_1 | GATE | high | 0.010 | 177.47 | 171.59 |
| sky130_fd_sc_hd__dlxtp_1 | GATE | high | 0.500 | 833.33 | 242.31 |
| sky130_fd_sc_hd__dlxtp_1 | GATE | high | 1.500 | 2500.00 | 278.82 |

## Setup and hold against the shipped tables

Our value is the pushout criterion (the delay at most 10% over its settled value) where the capture is an output edge, and the disturbance criterion where the output holds. A shipped value is trusted when it lies within the figure of its class of ours, either way.

| class | figure ps | set by |
|---|---|---|
| setup | 2.0 | the finer-bisection gate of `imsettle verify`, which holds each grid value of ours within it against a separate bisection to 0.01 ps at reltol=1e-5 |
| hold | 2.0 | the finer-bisection gate of `imsettle verify`, which holds each grid value of ours within it against a separate bisection to 0.01 ps at reltol=1e-5 |

| cell | arc | points | trusted | optimistic | pessimistic | largest difference ps |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | setup_rising CLK->D rise_constraint | 9 | 1 | 7 | 1 | -38.7 |
| sky130_fd_sc_hd__dfxtp_2 | setup_rising CLK->D fall_constraint | 9 | 0 | 9 | 0 | -69.9 |
| sky130_fd_sc_hd__dfxtp_2 | hold_rising CLK->D rise_constraint | 9 | 1 | 3 | 5 | +32.6 |
| sky130_fd_sc_hd__dfxtp_2 | hold_rising CLK->D fall_constraint | 9 | 1 | 2 | 6 | +38.4 |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling GATE->D rise_constraint | 9 | 1 | 1 | 7 | +50.2 |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling GATE->D fall_constraint | 9 | 0 | 3 | 6 | +62.6 |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling GATE->D rise_constraint | 9 | 1 | 7 | 1 | -82.9 |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling GATE->D fall_constraint | 9 | 1 | 5 | 3 | -61.2 |

The 36 setup differences, shipped less ours, are drawn in `constraint_setup_differences.svg`; their median is -9.6 ps and the median of their sizes 17.9 ps.

The 36 hold differences, shipped less ours, are drawn in `constraint_hold_differences.svg`; their median is -0.9 ps and the median of their sizes 15.0 ps.

### Misses

66 shipped values lie outside the figure of ours.

- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 55.7 ps, ours 72.1 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 172.3 ps, ours 182.4 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 255.7 ps, ours 253.3 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -15.7 ps, ours -0.2 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 86.2 ps, ours 97.9 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -45.4 ps, ours -6.7 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 51.6 ps, ours 85.5 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 111.9 ps, ours 134.6 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 105.8 ps, ours 113.2 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 320.0 ps, ours 335.1 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 623.1 ps, ours 666.5 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -8.4 ps, ours 7.0 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 201.0 ps, ours 224.1 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped 499.2 ps, ours 551.0 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -96.7 ps, ours -63.3 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 110.2 ps, ours 152.3 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 404.8 ps, ours 474.8 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped -130.4 ps, ours -126.2 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped -184.6 ps, ours -165.1 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 35.6 ps, ours 24.6 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -60.3 ps, ours -64.0 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -113.2 ps, ours -102.0 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 57.9 ps, ours 25.3 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -35.4 ps, ours -61.5 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -88.3 ps, ours -99.0 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped -39.5 ps, ours -33.9 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped -240.3 ps, ours -237.4 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 69.7 ps, ours 67.0 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -132.3 ps, ours -141.1 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -402.5 ps, ours -425.0 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 145.8 ps, ours 129.0 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -53.7 ps, ours -77.5 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -326.4 ps, ours -364.8 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 194.9 ps, ours 205.4 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 311.8 ps, ours 294.1 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 106.4 ps, ours 101.8 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 190.0 ps, ours 171.9 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped 219.7 ps, ours 183.9 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 47.4 ps, ours 35.4 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 127.3 ps, ours 97.4 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 155.8 ps, ours 105.6 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 37.4 ps, ours 33.3 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 196.7 ps, ours 205.7 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 365.6 ps, ours 407.0 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -136.5 ps, ours -155.5 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 22.8 ps, ours 16.8 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped 188.0 ps, ours 214.0 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -312.7 ps, ours -375.3 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -154.7 ps, ours -204.6 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 6.9 ps, ours -10.1 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped -183.5 ps, ours -195.2 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped -303.0 ps, ours -285.7 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -85.3 ps, ours -73.2 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -170.1 ps, ours -148.8 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -202.3 ps, ours -161.8 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 3.0 ps, ours 56.4 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -84.3 ps, ours -20.0 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -116.4 ps, ours -33.5 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped -186.6 ps, ours -199.4 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped -356.7 ps, ours -402.3 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 147.9 ps, ours 164.9 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -12.6 ps, ours -10.3 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -179.1 ps, ours -209.6 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 326.5 ps, ours 387.7 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 166.0 ps, ours 212.5 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 2.0 ps, ours 15.2 ps (optimistic)

## Metastability

tau and T0 come from the steepest window of five points on the semi-log plot of clock-to-Q against the distance from the metastable point, among the points pushed out by more than 10%. MTBF is that of a two-flop synchronizer at a 300 MHz clock and 150 MHz data, with S the clock period less the pushout setup of the same cell at the same slews.

| cell | edge | t_m ps | tau ps | T0 s | window s | S ns | MTBF s | FO4 ps | K = tau/FO4 |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | rise | 41.0678 | 69.041 | 7.3732e-10 | 1e-14 to 5e-14 | 3.2612 | 9.8458e12 | 103.10 | 0.6697 |
| sky130_fd_sc_hd__dfxtp_2 | fall | 98.1962 | 64.812 | 1.9377e-9 | 1e-14 to 5e-14 | 3.2201 | 4.3333e13 | 103.10 | 0.6286 |
| sky130_fd_sc_hd__dlxtp_1 | rise | 196.4309 | 49.700 | 3.1245e-10 | 3e-12 to 7e-12 | 3.1279 | 1.5286e20 | 103.10 | 0.4821 |
| sky130_fd_sc_hd__dlxtp_1 | fall | 24.7962 | 60.957 | 3.2060e-10 | 1e-14 to 5e-14 | 3.3000 | 2.2481e16 | 103.10 | 0.5912 |

MTBF against the settling time S:

| cell | edge | 0.5 ns | 1.0 ns | 1.5 ns | 2.0 ns | 2.5 ns | 3.0 ns | 3.5 ns | 4.0 ns |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | rise | 4.210e-5 | 5.882e-2 | 8.217e1 | 1.148e5 | 1.604e8 | 2.240e11 | 3.129e14 | 4.372e17 |
| sky130_fd_sc_hd__dfxtp_2 | fall | 2.570e-5 | 5.758e-2 | 1.290e2 | 2.891e5 | 6.479e8 | 1.452e12 | 3.253e15 | 7.290e18 |
| sky130_fd_sc_hd__dlxtp_1 | rise | 1.664e-3 | 3.893e1 | 9.108e5 | 2.131e10 | 4.985e14 | 1.166e19 | 2.729e23 | 6.384e27 |
| sky130_fd_sc_hd__dlxtp_1 | fall | 2.530e-4 | 9.234e-1 | 3.370e3 | 1.230e7 | 4.490e10 | 1.639e14 | 5.981e17 | 2.183e21 |
