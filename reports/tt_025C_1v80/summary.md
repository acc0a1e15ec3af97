# Findings at tt_025C_1v80

Made by `imsettle report --corner tt_025C_1v80 --cells dfxtp_2,dlxtp_1,dfrtp_1,dfsbp_1` from the extracted netlists with the combined device models (continuous, as the sign-off simulates).

## Clock-to-Q against the shipped tables

| cell | arc | table | entries | median error | median of absolute errors |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | rising_edge CLK->Q non_unate | cell_rise | 49 | +0.2% | 1.9% |
| sky130_fd_sc_hd__dfxtp_2 | rising_edge CLK->Q non_unate | cell_fall | 49 | +4.3% | 4.3% |
| sky130_fd_sc_hd__dfxtp_2 | rising_edge CLK->Q non_unate | rise_transition | 49 | +6.3% | 6.3% |
| sky130_fd_sc_hd__dfxtp_2 | rising_edge CLK->Q non_unate | fall_transition | 49 | +0.8% | 2.7% |
| sky130_fd_sc_hd__dlxtp_1 | rising_edge GATE->Q non_unate | cell_rise | 49 | +4.2% | 4.2% |
| sky130_fd_sc_hd__dlxtp_1 | rising_edge GATE->Q non_unate | cell_fall | 49 | +3.5% | 3.5% |
| sky130_fd_sc_hd__dlxtp_1 | rising_edge GATE->Q non_unate | rise_transition | 49 | +13.3% | 13.3% |
| sky130_fd_sc_hd__dlxtp_1 | rising_edge GATE->Q non_unate | fall_transition | 49 | -1.8% | 3.8% |
| sky130_fd_sc_hd__dlxtp_1 | combinational D->Q positive_unate | cell_rise | 49 | +6.3% | 6.3% |
| sky130_fd_sc_hd__dlxtp_1 | combinational D->Q positive_unate | cell_fall | 49 | +6.5% | 6.5% |
| sky130_fd_sc_hd__dlxtp_1 | combinational D->Q positive_unate | rise_transition | 49 | +13.3% | 13.3% |
| sky130_fd_sc_hd__dlxtp_1 | combinational D->Q positive_unate | fall_transition | 49 | -1.7% | 3.6% |
| sky130_fd_sc_hd__dfrtp_1 | rising_edge CLK->Q non_unate | cell_rise | 49 | +7.4% | 7.4% |
| sky130_fd_sc_hd__dfrtp_1 | rising_edge CLK->Q non_unate | cell_fall | 49 | +4.0% | 4.0% |
| sky130_fd_sc_hd__dfrtp_1 | rising_edge CLK->Q non_unate | rise_transition | 49 | +21.5% | 21.5% |
| sky130_fd_sc_hd__dfrtp_1 | rising_edge CLK->Q non_unate | fall_transition | 49 | -0.8% | 6.6% |
| sky130_fd_sc_hd__dfrtp_1 | clear RESET_B->Q positive_unate | cell_fall | 49 | -0.2% | 0.6% |
| sky130_fd_sc_hd__dfrtp_1 | clear RESET_B->Q positive_unate | fall_transition | 49 | -1.0% | 3.4% |
| sky130_fd_sc_hd__dfsbp_1 | rising_edge CLK->Q non_unate | cell_rise | 49 | +1.2% | 1.9% |
| sky130_fd_sc_hd__dfsbp_1 | rising_edge CLK->Q non_unate | cell_fall | 49 | +3.1% | 3.1% |
| sky130_fd_sc_hd__dfsbp_1 | rising_edge CLK->Q non_unate | rise_transition | 49 | +16.6% | 16.6% |
| sky130_fd_sc_hd__dfsbp_1 | rising_edge CLK->Q non_unate | fall_transition | 49 | -1.4% | 6.3% |
| sky130_fd_sc_hd__dfsbp_1 | rising_edge CLK->Q_N non_unate | cell_rise | 49 | +8.9% | 8.9% |
| sky130_fd_sc_hd__dfsbp_1 | rising_edge CLK->Q_N non_unate | cell_fall | 49 | -2.6% | 2.6% |
| sky130_fd_sc_hd__dfsbp_1 | rising_edge CLK->Q_N non_unate | rise_transition | 49 | +18.7% | 18.7% |
| sky130_fd_sc_hd__dfsbp_1 | rising_edge CLK->Q_N non_unate | fall_transition | 49 | -0.4% | 0.4% |
| sky130_fd_sc_hd__dfsbp_1 | preset SET_B->Q negative_unate | cell_rise | 49 | +5.1% | 5.1% |
| sky130_fd_sc_hd__dfsbp_1 | preset SET_B->Q negative_unate | rise_transition | 49 | +18.2% | 18.2% |
| sky130_fd_sc_hd__dfsbp_1 | clear SET_B->Q_N positive_unate | cell_fall | 49 | +1.7% | 2.1% |
| sky130_fd_sc_hd__dfsbp_1 | clear SET_B->Q_N positive_unate | fall_transition | 49 | +18.6% | 18.6% |

The median of the absolute errors over all 1470 entries is 5.47%.

The Liberty states no clock level for a clear or preset, so each of their points ran with the clock low and with it high, and the slower value of each table is written, so a delay and a transition of one point can come from different levels.

| cell | arc | table | slower clock level |
|---|---|---|---|
| sky130_fd_sc_hd__dfrtp_1 | clear RESET_B->Q | cell_fall | CLK high at 28 of 49 points, low at 21 |
| sky130_fd_sc_hd__dfrtp_1 | clear RESET_B->Q | fall_transition | CLK high at 21 of 49 points, low at 28 |
| sky130_fd_sc_hd__dfsbp_1 | preset SET_B->Q | cell_rise | CLK high at 42 of 49 points, low at 7 |
| sky130_fd_sc_hd__dfsbp_1 | preset SET_B->Q | rise_transition | CLK high at 7 of 49 points, low at 42 |
| sky130_fd_sc_hd__dfsbp_1 | clear SET_B->Q_N | cell_fall | CLK high at 45 of 49 points, low at 4 |
| sky130_fd_sc_hd__dfsbp_1 | clear SET_B->Q_N | fall_transition | CLK high at 7 of 49 points, low at 42 |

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
| sky130_fd_sc_hd__dfrtp_1 | CLK | rise | 1.8710 | 2.0636 | +10.3% |
| sky130_fd_sc_hd__dfrtp_1 | CLK | fall | 1.7060 | 2.0641 | +21.0% |
| sky130_fd_sc_hd__dfrtp_1 | D | rise | 2.0060 | 2.1440 | +6.9% |
| sky130_fd_sc_hd__dfrtp_1 | D | fall | 1.9490 | 2.1439 | +10.0% |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | rise | 3.6320 | 3.7907 | +4.4% |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | fall | 3.5610 | 3.9217 | +10.1% |
| sky130_fd_sc_hd__dfsbp_1 | CLK | rise | 1.8520 | 2.0298 | +9.6% |
| sky130_fd_sc_hd__dfsbp_1 | CLK | fall | 1.6920 | 2.0303 | +20.0% |
| sky130_fd_sc_hd__dfsbp_1 | D | rise | 2.4880 | 2.4692 | -0.8% |
| sky130_fd_sc_hd__dfsbp_1 | D | fall | 2.2330 | 2.4693 | +10.6% |
| sky130_fd_sc_hd__dfsbp_1 | SET_B | rise | 3.4240 | 3.8218 | +11.6% |
| sky130_fd_sc_hd__dfsbp_1 | SET_B | fall | 3.3370 | 3.9853 | +19.4% |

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
| sky130_fd_sc_hd__dfrtp_1 | !CLK&!D&!RESET_B&!Q | 0.0138 | 0.0163 | +18.8% |
| sky130_fd_sc_hd__dfrtp_1 | !CLK&!D&RESET_B&!Q | 0.0141 | 0.0164 | +16.0% |
| sky130_fd_sc_hd__dfrtp_1 | !CLK&!D&RESET_B&Q | 0.0073 | 0.0179 | +146.3% |
| sky130_fd_sc_hd__dfrtp_1 | !CLK&D&!RESET_B&!Q | 0.0141 | 0.0180 | +27.6% |
| sky130_fd_sc_hd__dfrtp_1 | !CLK&D&RESET_B&!Q | 0.0142 | 0.0180 | +26.4% |
| sky130_fd_sc_hd__dfrtp_1 | !CLK&D&RESET_B&Q | 0.0057 | 0.0193 | +238.4% |
| sky130_fd_sc_hd__dfrtp_1 | CLK&!D&!RESET_B&!Q | 0.0136 | 0.0122 | -10.7% |
| sky130_fd_sc_hd__dfrtp_1 | CLK&!D&RESET_B&!Q | 0.0144 | 0.0122 | -15.0% |
| sky130_fd_sc_hd__dfrtp_1 | CLK&!D&RESET_B&Q | 0.0065 | 0.0156 | +140.0% |
| sky130_fd_sc_hd__dfrtp_1 | CLK&D&!RESET_B&!Q | 0.0147 | 0.0203 | +38.3% |
| sky130_fd_sc_hd__dfrtp_1 | CLK&D&RESET_B&!Q | 0.0155 | 0.0204 | +31.7% |
| sky130_fd_sc_hd__dfrtp_1 | CLK&D&RESET_B&Q | 0.0060 | 0.0236 | +295.7% |
| sky130_fd_sc_hd__dfsbp_1 | !CLK&!D&!SET_B&Q&!Q_N | 0.0191 | 0.0112 | -41.4% |
| sky130_fd_sc_hd__dfsbp_1 | !CLK&!D&SET_B&!Q&Q_N | 0.0114 | 0.0223 | +96.5% |
| sky130_fd_sc_hd__dfsbp_1 | !CLK&!D&SET_B&Q&!Q_N | 0.0192 | 0.0192 | +0.3% |
| sky130_fd_sc_hd__dfsbp_1 | !CLK&D&!SET_B&Q&!Q_N | 0.0191 | 0.0175 | -8.1% |
| sky130_fd_sc_hd__dfsbp_1 | !CLK&D&SET_B&!Q&Q_N | 0.0127 | 0.0208 | +63.3% |
| sky130_fd_sc_hd__dfsbp_1 | !CLK&D&SET_B&Q&!Q_N | 0.0198 | 0.0176 | -11.1% |
| sky130_fd_sc_hd__dfsbp_1 | CLK&!D&!SET_B&Q&!Q_N | 0.0190 | 0.0154 | -19.0% |
| sky130_fd_sc_hd__dfsbp_1 | CLK&!D&SET_B&!Q&Q_N | 0.0115 | 0.0224 | +94.8% |
| sky130_fd_sc_hd__dfsbp_1 | CLK&!D&SET_B&Q&!Q_N | 0.0193 | 0.0154 | -20.3% |
| sky130_fd_sc_hd__dfsbp_1 | CLK&D&!SET_B&Q&!Q_N | 0.0195 | 0.0218 | +11.8% |
| sky130_fd_sc_hd__dfsbp_1 | CLK&D&SET_B&!Q&Q_N | 0.0134 | 0.0290 | +115.6% |
| sky130_fd_sc_hd__dfsbp_1 | CLK&D&SET_B&Q&!Q_N | 0.0198 | 0.0218 | +10.0% |

## Pulse width

Our value is the shortest pulse, between its input threshold crossings, after which the output takes the value that the pulse must give it. A clock or enable pulse stores the data, and a pulse on an asynchronous pin forces its value. A low pulse of a flop clock ends with the rising edge that stores. Each pulse is searched in every state of the other inputs and the stored value in which a pulse too short leaves another value than a long one, and the largest width is written. The last column names the state that set it.

| cell | pin | level | slew ns | shipped ps | measured ps | state |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | CLK | high | 0.010 | 178.57 | 160.23 | D&!IQ |
| sky130_fd_sc_hd__dfxtp_2 | CLK | high | 0.500 | 833.33 | 283.82 | D&!IQ |
| sky130_fd_sc_hd__dfxtp_2 | CLK | high | 1.500 | 2500.00 | 355.35 | D&!IQ |
| sky130_fd_sc_hd__dfxtp_2 | CLK | low | 0.010 | 209.33 | 220.93 | !D&IQ |
| sky130_fd_sc_hd__dfxtp_2 | CLK | low | 0.500 | 833.33 | 503.62 | !D&IQ |
| sky130_fd_sc_hd__dfxtp_2 | CLK | low | 1.500 | 2500.00 | 918.66 | !D&IQ |
| sky130_fd_sc_hd__dlxtp_1 | GATE | high | 0.010 | 177.47 | 171.59 | D&!IQ |
| sky130_fd_sc_hd__dlxtp_1 | GATE | high | 0.500 | 833.33 | 242.31 | D&!IQ |
| sky130_fd_sc_hd__dlxtp_1 | GATE | high | 1.500 | 2500.00 | 278.82 | D&!IQ |
| sky130_fd_sc_hd__dfrtp_1 | CLK | high | 0.010 | 154.41 | 150.64 | D&RESET_B&!IQ |
| sky130_fd_sc_hd__dfrtp_1 | CLK | high | 0.500 | 833.33 | 278.70 | D&RESET_B&!IQ |
| sky130_fd_sc_hd__dfrtp_1 | CLK | high | 1.500 | 2500.00 | 345.18 | D&RESET_B&!IQ |
| sky130_fd_sc_hd__dfrtp_1 | CLK | low | 0.010 | 210.43 | 222.22 | !D&RESET_B&IQ |
| sky130_fd_sc_hd__dfrtp_1 | CLK | low | 0.500 | 833.33 | 509.46 | !D&RESET_B&IQ |
| sky130_fd_sc_hd__dfrtp_1 | CLK | low | 1.500 | 2500.00 | 928.35 | !D&RESET_B&IQ |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | low | 0.010 | 180.77 | 299.27 | CLK&!D&IQ |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | low | 0.500 | 833.33 | 610.40 | CLK&!D&IQ |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B | low | 1.500 | 2500.00 | 1101.26 | CLK&!D&IQ |
| sky130_fd_sc_hd__dfsbp_1 | CLK | high | 0.010 | 412.56 | 390.08 | D&SET_B&!IQ |
| sky130_fd_sc_hd__dfsbp_1 | CLK | high | 0.500 | 833.33 | 385.76 | D&SET_B&!IQ |
| sky130_fd_sc_hd__dfsbp_1 | CLK | high | 1.500 | 2500.00 | 458.60 | D&SET_B&!IQ |
| sky130_fd_sc_hd__dfsbp_1 | CLK | low | 0.010 | 192.85 | 202.74 | !D&SET_B&IQ |
| sky130_fd_sc_hd__dfsbp_1 | CLK | low | 0.500 | 833.33 | 500.61 | !D&SET_B&IQ |
| sky130_fd_sc_hd__dfsbp_1 | CLK | low | 1.500 | 2500.00 | 915.25 | !D&SET_B&IQ |
| sky130_fd_sc_hd__dfsbp_1 | SET_B | low | 0.010 | 207.13 | 224.31 | !CLK&D&!IQ |
| sky130_fd_sc_hd__dfsbp_1 | SET_B | low | 0.500 | 833.33 | 641.28 | !CLK&D&!IQ |
| sky130_fd_sc_hd__dfsbp_1 | SET_B | low | 1.500 | 2500.00 | 1213.79 | !CLK&D&!IQ |

A shipped width is trusted when it lies within the figure of ours, either way.

| class | figure ps | set by |
|---|---|---|
| min_pulse_width | 0.1 | the pass-fail bracket at which every search of a width ends |

| cell | pulse | points | trusted | optimistic | pessimistic | largest difference ps |
|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | CLK high | 3 | 0 | 0 | 3 | +2144.7 |
| sky130_fd_sc_hd__dfxtp_2 | CLK low | 3 | 0 | 1 | 2 | +1581.3 |
| sky130_fd_sc_hd__dlxtp_1 | GATE high | 3 | 0 | 0 | 3 | +2221.2 |
| sky130_fd_sc_hd__dfrtp_1 | CLK high | 3 | 0 | 0 | 3 | +2154.8 |
| sky130_fd_sc_hd__dfrtp_1 | CLK low | 3 | 0 | 1 | 2 | +1571.6 |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B low | 3 | 0 | 1 | 2 | +1398.7 |
| sky130_fd_sc_hd__dfsbp_1 | CLK high | 3 | 0 | 0 | 3 | +2041.4 |
| sky130_fd_sc_hd__dfsbp_1 | CLK low | 3 | 0 | 1 | 2 | +1584.7 |
| sky130_fd_sc_hd__dfsbp_1 | SET_B low | 3 | 0 | 1 | 2 | +1286.2 |

The 27 pulse width differences, shipped less ours, are drawn in `pulse_width_differences.svg`; their median is +332.7 ps and the median of their sizes 332.7 ps. Every point is in `pulse_findings.csv`.

### Pulse width misses

27 shipped widths lie outside the figure of ours.

- sky130_fd_sc_hd__dfxtp_2 CLK high at slew 0.010 ns: shipped 178.6 ps, ours 160.2 ps in D&!IQ (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 CLK high at slew 0.500 ns: shipped 833.3 ps, ours 283.8 ps in D&!IQ (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 CLK high at slew 1.500 ns: shipped 2500.0 ps, ours 355.3 ps in D&!IQ (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 CLK low at slew 0.010 ns: shipped 209.3 ps, ours 220.9 ps in !D&IQ (optimistic)
- sky130_fd_sc_hd__dfxtp_2 CLK low at slew 0.500 ns: shipped 833.3 ps, ours 503.6 ps in !D&IQ (pessimistic)
- sky130_fd_sc_hd__dfxtp_2 CLK low at slew 1.500 ns: shipped 2500.0 ps, ours 918.7 ps in !D&IQ (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 GATE high at slew 0.010 ns: shipped 177.5 ps, ours 171.6 ps in D&!IQ (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 GATE high at slew 0.500 ns: shipped 833.3 ps, ours 242.3 ps in D&!IQ (pessimistic)
- sky130_fd_sc_hd__dlxtp_1 GATE high at slew 1.500 ns: shipped 2500.0 ps, ours 278.8 ps in D&!IQ (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 CLK high at slew 0.010 ns: shipped 154.4 ps, ours 150.6 ps in D&RESET_B&!IQ (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 CLK high at slew 0.500 ns: shipped 833.3 ps, ours 278.7 ps in D&RESET_B&!IQ (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 CLK high at slew 1.500 ns: shipped 2500.0 ps, ours 345.2 ps in D&RESET_B&!IQ (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 CLK low at slew 0.010 ns: shipped 210.4 ps, ours 222.2 ps in !D&RESET_B&IQ (optimistic)
- sky130_fd_sc_hd__dfrtp_1 CLK low at slew 0.500 ns: shipped 833.3 ps, ours 509.5 ps in !D&RESET_B&IQ (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 CLK low at slew 1.500 ns: shipped 2500.0 ps, ours 928.4 ps in !D&RESET_B&IQ (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 RESET_B low at slew 0.010 ns: shipped 180.8 ps, ours 299.3 ps in CLK&!D&IQ (optimistic)
- sky130_fd_sc_hd__dfrtp_1 RESET_B low at slew 0.500 ns: shipped 833.3 ps, ours 610.4 ps in CLK&!D&IQ (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 RESET_B low at slew 1.500 ns: shipped 2500.0 ps, ours 1101.3 ps in CLK&!D&IQ (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 CLK high at slew 0.010 ns: shipped 412.6 ps, ours 390.1 ps in D&SET_B&!IQ (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 CLK high at slew 0.500 ns: shipped 833.3 ps, ours 385.8 ps in D&SET_B&!IQ (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 CLK high at slew 1.500 ns: shipped 2500.0 ps, ours 458.6 ps in D&SET_B&!IQ (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 CLK low at slew 0.010 ns: shipped 192.9 ps, ours 202.7 ps in !D&SET_B&IQ (optimistic)
- sky130_fd_sc_hd__dfsbp_1 CLK low at slew 0.500 ns: shipped 833.3 ps, ours 500.6 ps in !D&SET_B&IQ (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 CLK low at slew 1.500 ns: shipped 2500.0 ps, ours 915.3 ps in !D&SET_B&IQ (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 SET_B low at slew 0.010 ns: shipped 207.1 ps, ours 224.3 ps in !CLK&D&!IQ (optimistic)
- sky130_fd_sc_hd__dfsbp_1 SET_B low at slew 0.500 ns: shipped 833.3 ps, ours 641.3 ps in !CLK&D&!IQ (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 SET_B low at slew 1.500 ns: shipped 2500.0 ps, ours 1213.8 ps in !CLK&D&!IQ (pessimistic)

### Pulse width between the kit's slews

The centre of every interval of a pulse table's slews is decided in every state against the bracket in which the interpolated width lies within 5% or 2 ps of a direct run. An interval whose centre misses gains its midpoint, in at most 3 passes, and the centres of the new intervals are decided in turn.

| cell | pulse | written slews ns | added slews: width ps, state | final centres within | centres that missed |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | CLK high | 0.01, 0.5, 1, 1.5 | 1 ns: 337.5, D&!IQ | 3 of 3 | 1 ns (split) |
| sky130_fd_sc_hd__dfxtp_2 | CLK low | 0.01, 0.5, 1.5 | none | 2 of 2 | none |
| sky130_fd_sc_hd__dlxtp_1 | GATE high | 0.01, 0.5, 1, 1.5 | 1 ns: 276.2, D&!IQ | 3 of 3 | 1 ns (split) |
| sky130_fd_sc_hd__dfrtp_1 | CLK high | 0.01, 0.5, 1, 1.5 | 1 ns: 329.5, D&RESET_B&!IQ | 3 of 3 | 1 ns (split) |
| sky130_fd_sc_hd__dfrtp_1 | CLK low | 0.01, 0.5, 1.5 | none | 2 of 2 | none |
| sky130_fd_sc_hd__dfrtp_1 | RESET_B low | 0.01, 0.5, 1.5 | none | 2 of 2 | none |
| sky130_fd_sc_hd__dfsbp_1 | CLK high | 0.01, 0.5, 1.5 | none | 2 of 2 | none |
| sky130_fd_sc_hd__dfsbp_1 | CLK low | 0.01, 0.5, 1.5 | none | 2 of 2 | none |
| sky130_fd_sc_hd__dfsbp_1 | SET_B low | 0.01, 0.5, 1.5 | none | 2 of 2 | none |

## Setup, hold, recovery and removal against the shipped tables

Our value is the pushout criterion (the delay at most 10% over its settled value) where the capture is an output edge, and the disturbance criterion where the output holds. Recovery and removal time the release of a reset or set pin against the clock edge, positive when the release must come before the clock edge (recovery) or after it (removal). A shipped value is trusted when it lies within the figure of its class of ours, either way.

| class | figure ps | set by |
|---|---|---|
| setup | 2.0 | the second-bench gate of `imsettle verify`, which holds each written value of ours within it against a bench of its own deck and timeline, bisected to 0.01 ps at reltol=1e-5 |
| hold | 2.0 | the second-bench gate of `imsettle verify`, which holds each written value of ours within it against a bench of its own deck and timeline, bisected to 0.01 ps at reltol=1e-5 |
| recovery | 2.0 | the second-bench gate of `imsettle verify`, which holds each written value of ours within it against a bench of its own deck and timeline, bisected to 0.01 ps at reltol=1e-5 |
| removal | 2.0 | the second-bench gate of `imsettle verify`, which holds each written value of ours within it against a bench of its own deck and timeline, bisected to 0.01 ps at reltol=1e-5 |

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
| sky130_fd_sc_hd__dfrtp_1 | setup_rising CLK->D rise_constraint | 9 | 0 | 9 | 0 | -47.7 |
| sky130_fd_sc_hd__dfrtp_1 | setup_rising CLK->D fall_constraint | 9 | 0 | 9 | 0 | -67.6 |
| sky130_fd_sc_hd__dfrtp_1 | hold_rising CLK->D rise_constraint | 9 | 1 | 0 | 8 | +35.4 |
| sky130_fd_sc_hd__dfrtp_1 | hold_rising CLK->D fall_constraint | 9 | 1 | 4 | 4 | -29.5 |
| sky130_fd_sc_hd__dfrtp_1 | recovery_rising CLK->RESET_B rise_constraint | 9 | 0 | 9 | 0 | -95.6 |
| sky130_fd_sc_hd__dfrtp_1 | removal_rising CLK->RESET_B rise_constraint | 9 | 0 | 2 | 7 | +42.9 |
| sky130_fd_sc_hd__dfsbp_1 | setup_rising CLK->D rise_constraint | 9 | 1 | 3 | 5 | +48.5 |
| sky130_fd_sc_hd__dfsbp_1 | setup_rising CLK->D fall_constraint | 9 | 0 | 9 | 0 | -112.0 |
| sky130_fd_sc_hd__dfsbp_1 | hold_rising CLK->D rise_constraint | 9 | 0 | 5 | 4 | -44.2 |
| sky130_fd_sc_hd__dfsbp_1 | hold_rising CLK->D fall_constraint | 9 | 1 | 1 | 7 | +80.0 |
| sky130_fd_sc_hd__dfsbp_1 | recovery_rising CLK->SET_B rise_constraint | 9 | 2 | 3 | 4 | -14.5 |
| sky130_fd_sc_hd__dfsbp_1 | removal_rising CLK->SET_B rise_constraint | 9 | 0 | 6 | 3 | -18.7 |

The 72 setup differences, shipped less ours, are drawn in `constraint_setup_differences.svg`; their median is -15.5 ps and the median of their sizes 21.2 ps.

The 72 hold differences, shipped less ours, are drawn in `constraint_hold_differences.svg`; their median is +3.3 ps and the median of their sizes 14.7 ps.

The 18 recovery differences, shipped less ours, are drawn in `constraint_recovery_differences.svg`; their median is -29.5 ps and the median of their sizes 29.5 ps.

The 18 removal differences, shipped less ours, are drawn in `constraint_removal_differences.svg`; their median is +5.4 ps and the median of their sizes 12.1 ps.

### Misses

172 shipped values lie outside the figure of ours.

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
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 56.9 ps, ours 76.1 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 171.1 ps, ours 189.9 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 245.9 ps, ours 267.0 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -15.7 ps, ours 1.9 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 85.0 ps, ours 105.5 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped 147.7 ps, ours 168.5 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -47.8 ps, ours -4.5 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 48.0 ps, ours 94.4 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 104.5 ps, ours 152.2 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 107.0 ps, ours 112.6 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 321.2 ps, ours 334.5 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 628.0 ps, ours 668.3 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -4.7 ps, ours 9.4 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 203.4 ps, ours 224.9 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped 502.9 ps, ours 551.7 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -90.6 ps, ours -57.7 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 112.7 ps, ours 154.9 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 408.5 ps, ours 476.1 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped -32.2 ps, ours -37.3 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped -135.3 ps, ours -138.8 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 34.3 ps, ours 20.7 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -62.7 ps, ours -74.7 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -113.2 ps, ours -121.0 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 60.4 ps, ours 24.9 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -33.0 ps, ours -68.3 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -83.4 ps, ours -114.6 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped -39.5 ps, ours -26.8 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped -239.1 ps, ours -225.0 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped -495.8 ps, ours -466.3 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 72.2 ps, ours 76.9 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -391.5 ps, ours -397.4 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 150.7 ps, ours 138.7 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -42.8 ps, ours -60.3 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -309.3 ps, ours -336.0 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 recovery_rising CLK->RESET_B rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped -228.7 ps, ours -175.3 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 recovery_rising CLK->RESET_B rise_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped -101.2 ps, ours -56.0 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 recovery_rising CLK->RESET_B rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 169.0 ps, ours 264.6 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 recovery_rising CLK->RESET_B rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -378.2 ps, ours -311.1 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 recovery_rising CLK->RESET_B rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -260.5 ps, ours -216.0 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 recovery_rising CLK->RESET_B rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -24.4 ps, ours 56.4 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 recovery_rising CLK->RESET_B rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -503.2 ps, ours -410.0 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 recovery_rising CLK->RESET_B rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -392.7 ps, ours -328.4 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 recovery_rising CLK->RESET_B rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -176.2 ps, ours -81.9 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 removal_rising CLK->RESET_B rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 301.1 ps, ours 288.9 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 removal_rising CLK->RESET_B rise_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 436.0 ps, ours 433.7 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 removal_rising CLK->RESET_B rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 702.9 ps, ours 716.8 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 removal_rising CLK->RESET_B rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 434.7 ps, ours 414.9 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 removal_rising CLK->RESET_B rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 568.4 ps, ours 557.8 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 removal_rising CLK->RESET_B rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped 829.2 ps, ours 834.4 ps (optimistic)
- sky130_fd_sc_hd__dfrtp_1 removal_rising CLK->RESET_B rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 554.8 ps, ours 511.9 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 removal_rising CLK->RESET_B rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 683.6 ps, ours 649.9 ps (pessimistic)
- sky130_fd_sc_hd__dfrtp_1 removal_rising CLK->RESET_B rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 937.1 ps, ours 918.9 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 156.4 ps, ours 139.9 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 236.2 ps, ours 187.7 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -15.7 ps, ours -9.6 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 81.3 ps, ours 73.5 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped 150.1 ps, ours 108.5 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -43.0 ps, ours -15.3 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 50.4 ps, ours 64.7 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 116.7 ps, ours 96.6 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 64.3 ps, ours 70.1 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 241.9 ps, ours 269.7 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 452.2 ps, ours 536.8 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped -43.8 ps, ours -29.6 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 124.1 ps, ours 160.6 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped 327.1 ps, ours 420.9 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -123.5 ps, ours -92.3 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 35.8 ps, ours 91.8 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 235.2 ps, ours 347.1 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped -32.2 ps, ours -35.2 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped -130.4 ps, ours -118.9 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped -194.3 ps, ours -150.1 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 28.2 ps, ours 17.7 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -65.1 ps, ours -62.3 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -127.8 ps, ours -90.7 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 50.6 ps, ours 17.5 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -41.5 ps, ours -61.0 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -104.2 ps, ours -89.5 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped -11.4 ps, ours -8.3 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped -168.3 ps, ours -181.1 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D fall_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped -339.6 ps, ours -394.4 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -59.0 ps, ours -79.1 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D fall_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped -238.9 ps, ours -303.8 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 165.4 ps, ours 150.5 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 15.8 ps, ours -19.1 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D fall_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -165.2 ps, ours -245.2 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 recovery_rising CLK->SET_B rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped -131.1 ps, ours -137.5 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 recovery_rising CLK->SET_B rise_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped -81.6 ps, ours -89.2 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 recovery_rising CLK->SET_B rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped -99.5 ps, ours -104.0 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 recovery_rising CLK->SET_B rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped -216.5 ps, ours -218.9 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 recovery_rising CLK->SET_B rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped -373.8 ps, ours -359.3 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 recovery_rising CLK->SET_B rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped -323.1 ps, ours -309.1 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 recovery_rising CLK->SET_B rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped -336.1 ps, ours -321.6 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 removal_rising CLK->SET_B rise_constraint at clock slew 0.010 ns, data slew 0.010 ns: shipped 148.5 ps, ours 161.6 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 removal_rising CLK->SET_B rise_constraint at clock slew 0.010 ns, data slew 0.500 ns: shipped 105.2 ps, ours 121.8 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 removal_rising CLK->SET_B rise_constraint at clock slew 0.010 ns, data slew 1.500 ns: shipped 129.2 ps, ours 147.8 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 removal_rising CLK->SET_B rise_constraint at clock slew 0.500 ns, data slew 0.010 ns: shipped 282.1 ps, ours 287.5 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 removal_rising CLK->SET_B rise_constraint at clock slew 0.500 ns, data slew 0.500 ns: shipped 236.4 ps, ours 245.8 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 removal_rising CLK->SET_B rise_constraint at clock slew 0.500 ns, data slew 1.500 ns: shipped 260.4 ps, ours 269.9 ps (optimistic)
- sky130_fd_sc_hd__dfsbp_1 removal_rising CLK->SET_B rise_constraint at clock slew 1.500 ns, data slew 0.010 ns: shipped 387.5 ps, ours 375.5 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 removal_rising CLK->SET_B rise_constraint at clock slew 1.500 ns, data slew 0.500 ns: shipped 341.8 ps, ours 332.9 ps (pessimistic)
- sky130_fd_sc_hd__dfsbp_1 removal_rising CLK->SET_B rise_constraint at clock slew 1.500 ns, data slew 1.500 ns: shipped 362.1 ps, ours 353.5 ps (pessimistic)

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
| sky130_fd_sc_hd__dfrtp_1 | setup_rising CLK->D rise_constraint | pushout | 76.14 | 76.17 (+0.03) | 76.17 (+0.03) | 76.17 (+0.03) | 102.11 (+25.97) at 222.2 ps | 75.64 (-0.49) |
| sky130_fd_sc_hd__dfrtp_1 | setup_rising CLK->D fall_constraint | pushout | 112.64 | 112.66 (+0.02) | 112.66 (+0.02) | 112.66 (+0.02) | no value at 222.2 ps | 112.96 (+0.32) |
| sky130_fd_sc_hd__dfrtp_1 | hold_rising CLK->D rise_constraint | pushout | -37.33 | -37.35 (-0.02) | -37.35 (-0.02) | not applicable | no value at 222.2 ps | -29.92 (+7.41) |
| sky130_fd_sc_hd__dfrtp_1 | hold_rising CLK->D fall_constraint | pushout | -26.75 | -26.70 (+0.05) | -26.80 (-0.04) | not applicable | -2.71 (+24.05) at 222.2 ps | -26.98 (-0.23) |
| sky130_fd_sc_hd__dfrtp_1 | recovery_rising CLK->RESET_B rise_constraint | pushout | -175.26 | -175.24 (+0.01) | -175.24 (+0.01) | not applicable | -141.34 (+33.92) * at 222.2 ps | -174.57 (+0.68) * |
| sky130_fd_sc_hd__dfrtp_1 | removal_rising CLK->RESET_B rise_constraint | disturbance | 288.91 | 288.96 (+0.05) | 288.90 (-0.01) | not applicable | 171.78 (-117.13) * at 222.2 ps | 211.87 (-77.03) * |
| sky130_fd_sc_hd__dfsbp_1 | setup_rising CLK->D rise_constraint | pushout | 48.83 | 48.85 (+0.02) | 48.85 (+0.02) | 48.85 (+0.02) | 87.04 (+38.22) at 202.7 ps | 48.85 (+0.02) |
| sky130_fd_sc_hd__dfsbp_1 | setup_rising CLK->D fall_constraint | pushout | 70.13 | 70.14 (+0.01) | 70.14 (+0.01) | 70.14 (+0.01) | no value at 202.7 ps | 70.52 (+0.39) |
| sky130_fd_sc_hd__dfsbp_1 | hold_rising CLK->D rise_constraint | pushout | -35.20 | -35.19 (+0.01) | -35.19 (+0.01) | not applicable | no value at 202.7 ps | -31.39 (+3.81) |
| sky130_fd_sc_hd__dfsbp_1 | hold_rising CLK->D fall_constraint | pushout | -8.34 | -8.29 (+0.05) | -8.29 (+0.05) | not applicable | 0.25 (+8.59) at 202.7 ps | -8.48 (-0.14) |
| sky130_fd_sc_hd__dfsbp_1 | recovery_rising CLK->SET_B rise_constraint | pushout | -137.46 | -137.69 (-0.23) | -137.30 (+0.16) | not applicable | no value at 202.7 ps | -136.52 (+0.94) * |
| sky130_fd_sc_hd__dfsbp_1 | removal_rising CLK->SET_B rise_constraint | disturbance | 161.56 | 161.74 (+0.18) | 161.45 (-0.12) | not applicable | -98.48 (-260.04) * at 202.7 ps | 157.05 (-4.51) * |

Values marked * cover some states of the table alone:

- sky130_fd_sc_hd__dfrtp_1 recovery_rising CLK->RESET_B rise_constraint, clock low for 222.2 ps: states searched: D, asserted with CLK high. D, asserted with CLK low not searched, because an assertion after the clock's fall cannot end 2 ns before a capture that follows a short low clock
- sky130_fd_sc_hd__dfrtp_1 recovery_rising CLK->RESET_B rise_constraint, clock low for 500.0 ps: states searched: D, asserted with CLK high. D, asserted with CLK low not searched, because an assertion after the clock's fall cannot end 2 ns before a capture that follows a short low clock
- sky130_fd_sc_hd__dfrtp_1 removal_rising CLK->RESET_B rise_constraint, clock low for 222.2 ps: states searched: D, asserted with CLK high. D, asserted with CLK low not searched, because an assertion after the clock's fall cannot end 2 ns before a capture that follows a short low clock
- sky130_fd_sc_hd__dfrtp_1 removal_rising CLK->RESET_B rise_constraint, clock low for 500.0 ps: states searched: D, asserted with CLK high. D, asserted with CLK low not searched, because an assertion after the clock's fall cannot end 2 ns before a capture that follows a short low clock
- sky130_fd_sc_hd__dfsbp_1 recovery_rising CLK->SET_B rise_constraint, clock low for 500.0 ps: states searched: !D, asserted with CLK high. !D, asserted with CLK low not searched, because an assertion after the clock's fall cannot end 2 ns before a capture that follows a short low clock
- sky130_fd_sc_hd__dfsbp_1 removal_rising CLK->SET_B rise_constraint, clock low for 202.7 ps: states searched: !D, asserted with CLK high. !D, asserted with CLK low not searched, because an assertion after the clock's fall cannot end 2 ns before a capture that follows a short low clock
- sky130_fd_sc_hd__dfsbp_1 removal_rising CLK->SET_B rise_constraint, clock low for 500.0 ps: states searched: !D, asserted with CLK high. !D, asserted with CLK low not searched, because an assertion after the clock's fall cannot end 2 ns before a capture that follows a short low clock

Histories without a value:

- sky130_fd_sc_hd__dfxtp_2 setup_rising CLK->D fall_constraint, clock low for 220.9 ps: state no side pins: no pushout bracket after 4 widenings: [6.812499999999996e-11, 1.2705965169270835e-9] (the high end fails)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint, prior level from the operating point: dfxtp_2 CLK->D hold_rising rise: the first clock edge of a flop's hold_rising rise stores the level that a failure leaves, so the prior level cannot come from the operating point
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D rise_constraint, clock low for 220.9 ps: state no side pins: no pushout bracket after 4 widenings: [-6.453125000000003e-11, 9.429687500000001e-10] (the high end fails)
- sky130_fd_sc_hd__dfxtp_2 hold_rising CLK->D fall_constraint, prior level from the operating point: dfxtp_2 CLK->D hold_rising fall: the first clock edge of a flop's hold_rising fall stores the level that a failure leaves, so the prior level cannot come from the operating point
- sky130_fd_sc_hd__dfrtp_1 setup_rising CLK->D fall_constraint, clock low for 222.2 ps: state RESET_B: no pushout bracket after 4 widenings: [6.570312499999995e-11, 1.2966493733723963e-9] (the high end fails)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D rise_constraint, prior level from the operating point: dfrtp_1 CLK->D hold_rising rise: the first clock edge of a flop's hold_rising rise stores the level that a failure leaves, so the prior level cannot come from the operating point
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D rise_constraint, clock low for 222.2 ps: state RESET_B: no pushout bracket after 4 widenings: [-7.070312500000004e-11, 9.43256327311198e-10] (the high end fails)
- sky130_fd_sc_hd__dfrtp_1 hold_rising CLK->D fall_constraint, prior level from the operating point: dfrtp_1 CLK->D hold_rising fall: the first clock edge of a flop's hold_rising fall stores the level that a failure leaves, so the prior level cannot come from the operating point
- sky130_fd_sc_hd__dfrtp_1 recovery_rising CLK->RESET_B rise_constraint, prior level from the operating point: dfrtp_1 CLK->RESET_B recovery_rising rise: the first clock edge of a recovery_rising rise stores D with the pin idle, and the pin asserts after it, so the asserted level cannot come from the operating point
- sky130_fd_sc_hd__dfrtp_1 removal_rising CLK->RESET_B rise_constraint, prior level from the operating point: dfrtp_1 CLK->RESET_B removal_rising rise: the first clock edge of a removal_rising rise stores D with the pin idle, and the pin asserts after it, so the asserted level cannot come from the operating point
- sky130_fd_sc_hd__dfsbp_1 setup_rising CLK->D fall_constraint, clock low for 202.7 ps: state SET_B: no pushout bracket after 4 widenings: [2.2187499999999962e-11, 1.2692805989583337e-9] (the high end fails)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D rise_constraint, prior level from the operating point: dfsbp_1 CLK->D hold_rising rise: the first clock edge of a flop's hold_rising rise stores the level that a failure leaves, so the prior level cannot come from the operating point
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D rise_constraint, clock low for 202.7 ps: state SET_B: no pushout bracket after 4 widenings: [-7.468750000000003e-11, 1.0371232096354167e-9] (the high end fails)
- sky130_fd_sc_hd__dfsbp_1 hold_rising CLK->D fall_constraint, prior level from the operating point: dfsbp_1 CLK->D hold_rising fall: the first clock edge of a flop's hold_rising fall stores the level that a failure leaves, so the prior level cannot come from the operating point
- sky130_fd_sc_hd__dfsbp_1 recovery_rising CLK->SET_B rise_constraint, prior level from the operating point: dfsbp_1 CLK->SET_B recovery_rising rise: the first clock edge of a recovery_rising rise stores D with the pin idle, and the pin asserts after it, so the asserted level cannot come from the operating point
- sky130_fd_sc_hd__dfsbp_1 recovery_rising CLK->SET_B rise_constraint, clock low for 202.7 ps: state !D, asserted with CLK high: no pushout bracket after 4 widenings: [-1.8765625000000002e-10, 1.095494791666666e-9] (the high end fails)
- sky130_fd_sc_hd__dfsbp_1 removal_rising CLK->SET_B rise_constraint, prior level from the operating point: dfsbp_1 CLK->SET_B removal_rising rise: the first clock edge of a removal_rising rise stores D with the pin idle, and the pin asserts after it, so the asserted level cannot come from the operating point

Every value and note is in `history.csv`.

## Metastability

tau and T0 come from the steepest window of five points on the semi-log plot of clock-to-Q against the distance from the metastable point, among the points pushed out by more than 10%. MTBF is that of a two-flop synchronizer at a 300 MHz clock and 150 MHz data, with S the clock period less the pushout setup of the same cell at the same slews.

| cell | edge | t_m ps | tau ps | T0 s | window s | S ns | MTBF s | FO4 ps | K = tau/FO4 |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | rise | 41.0979 | 68.919 | 7.5446e-10 | 2e-14 to 6e-14 | 3.2612 | 1.0459e13 | 103.10 | 0.6685 |
| sky130_fd_sc_hd__dfxtp_2 | fall | 98.2612 | 64.299 | 2.1178e-9 | 1e-14 to 5e-14 | 3.2201 | 5.8888e13 | 103.10 | 0.6237 |
| sky130_fd_sc_hd__dlxtp_1 | rise | 194.0710 | 50.804 | 2.9940e-10 | 4e-12 to 8e-12 | 3.1301 | 4.2444e19 | 103.10 | 0.4928 |
| sky130_fd_sc_hd__dlxtp_1 | fall | 22.7543 | 60.779 | 3.2944e-10 | 1e-14 to 5e-14 | 3.3022 | 2.6577e16 | 103.10 | 0.5895 |
| sky130_fd_sc_hd__dfrtp_1 | rise | 46.3148 | 75.094 | 8.3159e-10 | 1e-14 to 5e-14 | 3.2572 | 1.8379e11 | 103.10 | 0.7284 |
| sky130_fd_sc_hd__dfrtp_1 | fall | 95.8624 | 74.238 | 2.9405e-9 | 1e-14 to 5e-14 | 3.2207 | 5.2435e10 | 103.10 | 0.7201 |
| sky130_fd_sc_hd__dfsbp_1 | rise | 44.4135 | 71.103 | 4.7412e-8 | 1e-14 to 5e-14 | 3.2845 | 5.4007e10 | 103.10 | 0.6897 |
| sky130_fd_sc_hd__dfsbp_1 | fall | 52.3156 | 73.023 | 7.3003e-9 | 6e-14 to 1e-13 | 3.2632 | 7.7763e10 | 103.10 | 0.7083 |

MTBF against the settling time S:

| cell | edge | 0.5 ns | 1.0 ns | 1.5 ns | 2.0 ns | 2.5 ns | 3.0 ns | 3.5 ns | 4.0 ns |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | rise | 4.168e-5 | 5.897e-2 | 8.344e1 | 1.181e5 | 1.671e8 | 2.364e11 | 3.345e14 | 4.733e17 |
| sky130_fd_sc_hd__dfxtp_2 | fall | 2.501e-5 | 5.959e-2 | 1.420e2 | 3.384e5 | 8.065e8 | 1.922e12 | 4.580e15 | 1.091e19 |
| sky130_fd_sc_hd__dlxtp_1 | rise | 1.396e-3 | 2.624e1 | 4.935e5 | 9.280e9 | 1.745e14 | 3.281e18 | 6.170e22 | 1.160e27 |
| sky130_fd_sc_hd__dlxtp_1 | fall | 2.522e-4 | 9.429e-1 | 3.525e3 | 1.318e7 | 4.927e10 | 1.842e14 | 6.888e17 | 2.575e21 |
| sky130_fd_sc_hd__dfrtp_1 | rise | 2.082e-5 | 1.623e-2 | 1.264e1 | 9.852e3 | 7.677e6 | 5.982e9 | 4.662e12 | 3.633e15 |
| sky130_fd_sc_hd__dfrtp_1 | fall | 6.359e-6 | 5.351e-3 | 4.503e0 | 3.789e3 | 3.188e6 | 2.682e9 | 2.257e12 | 1.899e15 |
| sky130_fd_sc_hd__dfsbp_1 | rise | 5.307e-7 | 6.009e-4 | 6.805e-1 | 7.705e2 | 8.725e5 | 9.879e8 | 1.119e12 | 1.267e15 |
| sky130_fd_sc_hd__dfsbp_1 | fall | 2.865e-6 | 2.696e-3 | 2.538e0 | 2.388e3 | 2.248e6 | 2.116e9 | 1.991e12 | 1.874e15 |
