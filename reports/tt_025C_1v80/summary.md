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
| setup | 2.0 | the second-bench gate of `imsettle verify`, which holds each written value of ours within it against a bench of its own deck and timeline, bisected to 0.01 ps at reltol=1e-5 |
| hold | 2.0 | the second-bench gate of `imsettle verify`, which holds each written value of ours within it against a bench of its own deck and timeline, bisected to 0.01 ps at reltol=1e-5 |

| cell | arc | points | trusted | optimistic | pessimistic | largest difference ps |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | setup_rising CLK->D rise_constraint | 9 | 1 | 7 | 1 | -38.6 |
| sky130_fd_sc_hd__dfxtp_2 | setup_rising CLK->D fall_constraint | 9 | 0 | 9 | 0 | -70.0 |
| sky130_fd_sc_hd__dfxtp_2 | hold_rising CLK->D rise_constraint | 9 | 0 | 3 | 6 | +32.7 |
| sky130_fd_sc_hd__dfxtp_2 | hold_rising CLK->D fall_constraint | 9 | 0 | 2 | 7 | +38.6 |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling GATE->D rise_constraint | 9 | 0 | 1 | 8 | +54.8 |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling GATE->D fall_constraint | 9 | 0 | 3 | 6 | +64.7 |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling GATE->D rise_constraint | 9 | 1 | 7 | 1 | -87.8 |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling GATE->D fall_constraint | 9 | 0 | 6 | 3 | -63.0 |

The 36 setup differences, shipped less ours, are drawn in `constraint_setup_differences.svg`; their median is -8.0 ps and the median of their sizes 21.1 ps.

The 36 hold differences, shipped less ours, are drawn in `constraint_hold_differences.svg`; their median is -1.8 ps and the median of their sizes 16.5 ps.

### Misses

70 shipped values lie outside the figure of ours.

- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 55.7 ps, ours 72.1 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 172.3 ps, ours 182.5 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 255.7 ps, ours 253.4 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -15.7 ps, ours -0.2 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 86.2 ps, ours 97.8 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -45.4 ps, ours -6.8 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 51.6 ps, ours 85.4 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 111.9 ps, ours 134.4 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 105.8 ps, ours 113.3 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 320.0 ps, ours 335.2 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 623.1 ps, ours 666.5 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -8.4 ps, ours 7.1 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 201.0 ps, ours 224.2 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped 499.2 ps, ours 551.1 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -96.7 ps, ours -63.2 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 110.2 ps, ours 152.4 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 404.8 ps, ours 474.8 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped -28.5 ps, ours -31.6 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped -130.4 ps, ours -126.6 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped -184.6 ps, ours -165.2 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 35.6 ps, ours 24.5 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -60.3 ps, ours -64.5 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -113.2 ps, ours -102.0 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 57.9 ps, ours 25.2 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -35.4 ps, ours -61.5 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -88.3 ps, ours -99.1 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped -39.5 ps, ours -34.3 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped -240.3 ps, ours -238.2 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped -497.1 ps, ours -500.1 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 69.7 ps, ours 66.9 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -132.3 ps, ours -141.2 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -402.5 ps, ours -425.3 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 145.8 ps, ours 129.0 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -53.7 ps, ours -77.6 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -326.4 ps, ours -364.9 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 194.9 ps, ours 203.3 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 279.7 ps, ours 276.7 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 311.8 ps, ours 290.8 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 106.4 ps, ours 99.4 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 190.0 ps, ours 168.9 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped 219.7 ps, ours 180.5 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 47.4 ps, ours 32.4 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 127.3 ps, ours 93.6 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 155.8 ps, ours 101.0 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 37.4 ps, ours 31.2 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 196.7 ps, ours 203.2 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 365.6 ps, ours 403.6 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -136.5 ps, ours -157.8 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 22.8 ps, ours 14.2 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped 188.0 ps, ours 210.7 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -312.7 ps, ours -377.4 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -154.7 ps, ours -206.9 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 setup_falling GATE->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 6.9 ps, ours -13.2 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped -183.5 ps, ours -193.0 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped -303.0 ps, ours -282.5 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -85.3 ps, ours -70.5 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -170.1 ps, ours -145.6 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -202.3 ps, ours -158.2 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 3.0 ps, ours 60.0 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -84.3 ps, ours -15.7 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -116.4 ps, ours -28.6 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped -26.1 ps, ours -22.7 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped -186.6 ps, ours -197.1 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped -356.7 ps, ours -399.1 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 147.9 ps, ours 167.0 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -12.6 ps, ours -7.8 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -179.1 ps, ours -206.3 ps (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 326.5 ps, ours 389.5 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 166.0 ps, ours 214.7 ps (optimistic)
- sky130_fd_sc_hd__dlxtp_1 hold_falling GATE->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 2.0 ps, ours 18.2 ps (optimistic)

## Bench history at the first slews

Every written constraint comes from a bench whose prior level arrives by a transition and whose state-setting edges end 2 ns before the tested edges. Each table's value at its first slews under other histories follows, in ps, with its change from the written value in parentheses. A flop's clock low for a short time before the capture is legal, and no NLDM axis holds it, so hold can be longer in a design than the library says.

| cell | table | criterion | written | edges 1 ns before | edges 4 ns before | prior level from the operating point | clock low for its low pulse width | clock low for 500 ps |
|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | setup_rising CLK->D rise_constraint | pushout | 72.14 | 72.20 (+0.06) | 72.20 (+0.06) | 72.20 (+0.06) | 105.16 (+33.02) at 220.9 ps | 72.29 (+0.15) |
| sky130_fd_sc_hd__dfxtp_2 | setup_rising CLK->D fall_constraint | pushout | 113.28 | 113.34 (+0.06) | 113.34 (+0.06) | 113.26 (-0.02) | no value at 220.9 ps | 113.41 (+0.13) |
| sky130_fd_sc_hd__dfxtp_2 | hold_rising CLK->D rise_constraint | pushout | -31.56 | -31.57 (-0.01) | -31.57 (-0.01) | not applicable | no value at 220.9 ps | -25.73 (+5.83) |
| sky130_fd_sc_hd__dfxtp_2 | hold_rising CLK->D fall_constraint | pushout | -34.27 | -34.17 (+0.09) | -34.27 (-0.00) | not applicable | -5.55 (+28.72) at 220.9 ps | -34.66 (-0.40) |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling GATE->D rise_constraint | pushout | 203.28 | 202.86 (-0.42) | 203.61 (+0.33) | 205.42 (+2.14) | not applicable | not applicable |
| sky130_fd_sc_hd__dlxtp_1 | setup_falling GATE->D fall_constraint | pushout | 31.16 | 30.99 (-0.17) | 31.26 (+0.10) | 33.39 (+2.23) | not applicable | not applicable |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling GATE->D rise_constraint | disturbance | -193.05 | -192.66 (+0.39) | -193.37 (-0.33) | -195.29 (-2.24) | not applicable | not applicable |
| sky130_fd_sc_hd__dlxtp_1 | hold_falling GATE->D fall_constraint | disturbance | -22.73 | -22.56 (+0.18) | -22.85 (-0.12) | -24.84 (-2.11) | not applicable | not applicable |

Histories without a value:

- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint, clock low for 220.9 ps: state 0: no pushout bracket after 4 widenings: [6.812499999999996e-11, 1.2705965169270835e-9] (the high end fails)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint, prior level from the operating point: dfxtp_2 CLK->D hold_rising rise: a flop's hold_rising rise stores the other level from its data pin, so the captured level cannot come from the operating point
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint, clock low for 220.9 ps: state 0: no pushout bracket after 4 widenings: [-6.453125000000003e-11, 9.429687500000001e-10] (the high end fails)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint, prior level from the operating point: dfxtp_2 CLK->D hold_rising fall: a flop's hold_rising fall stores the other level from its data pin, so the captured level cannot come from the operating point

Every value and note is in `history.csv`.

## Metastability

tau and T0 come from the steepest window of five points on the semi-log plot of clock-to-Q against the distance from the metastable point, among the points pushed out by more than 10%. MTBF is that of a two-flop synchronizer at a 300 MHz clock and 150 MHz data, with S the clock period less the pushout setup of the same cell at the same slews.

| cell | edge | t_m ps | tau ps | T0 s | window s | S ns | MTBF s | FO4 ps | K = tau/FO4 |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | rise | 41.0979 | 68.919 | 7.5446e-10 | 2e-14 to 6e-14 | 3.2612 | 1.0459e13 | 103.10 | 0.6685 |
| sky130_fd_sc_hd__dfxtp_2 | fall | 98.2612 | 64.299 | 2.1178e-9 | 1e-14 to 5e-14 | 3.2201 | 5.8888e13 | 103.10 | 0.6237 |
| sky130_fd_sc_hd__dlxtp_1 | rise | 194.0710 | 50.804 | 2.9940e-10 | 4e-12 to 8e-12 | 3.1301 | 4.2444e19 | 103.10 | 0.4928 |
| sky130_fd_sc_hd__dlxtp_1 | fall | 22.7543 | 60.779 | 3.2944e-10 | 1e-14 to 5e-14 | 3.3022 | 2.6577e16 | 103.10 | 0.5895 |

MTBF against the settling time S:

| cell | edge | 0.5 ns | 1.0 ns | 1.5 ns | 2.0 ns | 2.5 ns | 3.0 ns | 3.5 ns | 4.0 ns |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | rise | 4.168e-5 | 5.897e-2 | 8.344e1 | 1.181e5 | 1.671e8 | 2.364e11 | 3.345e14 | 4.733e17 |
| sky130_fd_sc_hd__dfxtp_2 | fall | 2.501e-5 | 5.959e-2 | 1.420e2 | 3.384e5 | 8.065e8 | 1.922e12 | 4.580e15 | 1.091e19 |
| sky130_fd_sc_hd__dlxtp_1 | rise | 1.396e-3 | 2.624e1 | 4.935e5 | 9.280e9 | 1.745e14 | 3.281e18 | 6.170e22 | 1.160e27 |
| sky130_fd_sc_hd__dlxtp_1 | fall | 2.522e-4 | 9.429e-1 | 3.525e3 | 1.318e7 | 4.927e10 | 1.842e14 | 6.888e17 | 2.575e21 |
