# Findings at tt_025C_1v80

Made by `imsettle report --corner tt_025C_1v80 --cells dfxtp_2` from the extracted netlists.

## Clock-to-Q against the shipped tables

| cell | table | entries | median error | median of absolute errors |
|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | cell_rise | 49 | +0.2% | 1.9% |
| sky130_fd_sc_hd__dfxtp_2 | cell_fall | 49 | +4.3% | 4.3% |
| sky130_fd_sc_hd__dfxtp_2 | rise_transition | 49 | +6.3% | 6.3% |
| sky130_fd_sc_hd__dfxtp_2 | fall_transition | 49 | +0.8% | 2.7% |

The median of the absolute errors over all 196 entries is 3.99%.

## Pin capacitance

Our value is the largest over the states in which the pin moves.

| cell | pin | edge | shipped fF | measured fF | error |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | CLK | rise | 1.8770 | 2.0298 | +8.1% |
| sky130_fd_sc_hd__dfxtp_2 | CLK | fall | 1.6980 | 2.0303 | +19.6% |
| sky130_fd_sc_hd__dfxtp_2 | D | rise | 1.6740 | 1.8226 | +8.9% |
| sky130_fd_sc_hd__dfxtp_2 | D | fall | 1.6810 | 1.8226 | +8.4% |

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

## Setup and hold against the shipped tables

Our value is the pushout criterion (the delay at most 10% over its settled value) where the capture is an output edge, and the disturbance criterion where the output holds. A shipped value is trusted when it lies within the figure of its class of ours, either way.

| class | figure ps | set by |
|---|---|---|
| setup | 13.8 | the worst miss of bilinear interpolation at the final centres of our setup tables, at least 2 ps |
| hold | 6.7 | the worst miss of bilinear interpolation at the final centres of our hold tables, at least 2 ps |

| cell | arc | points | trusted | optimistic | pessimistic | largest difference ps |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | setup_rising CLK->D rise_constraint | 9 | 4 | 5 | 0 | -38.7 |
| sky130_fd_sc_hd__dfxtp_2 | setup_rising CLK->D fall_constraint | 9 | 1 | 8 | 0 | -70.3 |
| sky130_fd_sc_hd__dfxtp_2 | hold_rising CLK->D rise_constraint | 9 | 3 | 2 | 4 | +32.6 |
| sky130_fd_sc_hd__dfxtp_2 | hold_rising CLK->D fall_constraint | 9 | 4 | 0 | 5 | +37.8 |

### Misses

24 shipped values lie outside the figure of ours.

- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 55.7 ps, ours 72.1 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -15.7 ps, ours -0.2 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -45.4 ps, ours -6.7 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 51.6 ps, ours 85.5 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 111.9 ps, ours 134.6 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 320.0 ps, ours 335.3 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 623.1 ps, ours 666.8 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -8.4 ps, ours 7.1 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 201.0 ps, ours 224.3 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped 499.2 ps, ours 551.4 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -96.7 ps, ours -63.1 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 110.2 ps, ours 152.5 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 404.8 ps, ours 475.1 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped -184.6 ps, ours -165.1 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 35.6 ps, ours 24.6 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -113.2 ps, ours -102.0 ps (optimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 57.9 ps, ours 25.3 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -35.4 ps, ours -61.5 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -88.3 ps, ours -99.0 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -132.3 ps, ours -141.1 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -402.5 ps, ours -425.0 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 145.8 ps, ours 129.1 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -53.7 ps, ours -77.1 ps (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -326.4 ps, ours -364.2 ps (pessimistic)

## Metastability

tau and T0 come from the steepest window of five points on the semi-log plot of clock-to-Q against the distance from the metastable point, among the points pushed out by more than 10%. MTBF is that of a two-flop synchronizer at a 300 MHz clock and 150 MHz data, with S the clock period less the pushout setup of the same cell at the same slews.

| cell | edge | t_m ps | tau ps | T0 s | window s | S ns | MTBF s | FO4 ps | K = tau/FO4 |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | rise | 41.0283 | 69.473 | 6.7728e-10 | 1e-14 to 5e-14 | 3.2612 | 7.9917e12 | 103.10 | 0.6738 |
| sky130_fd_sc_hd__dfxtp_2 | fall | 98.2083 | 64.633 | 2.0709e-9 | 6e-14 to 1e-13 | 3.2201 | 4.6542e13 | 103.10 | 0.6269 |

MTBF against the settling time S:

| cell | edge | 0.5 ns | 1.0 ns | 1.5 ns | 2.0 ns | 2.5 ns | 3.0 ns | 3.5 ns | 4.0 ns |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | rise | 4.382e-5 | 5.852e-2 | 7.815e1 | 1.044e5 | 1.394e8 | 1.862e11 | 2.486e14 | 3.320e17 |
| sky130_fd_sc_hd__dfxtp_2 | fall | 2.457e-5 | 5.624e-2 | 1.287e2 | 2.947e5 | 6.747e8 | 1.545e12 | 3.536e15 | 8.095e18 |
