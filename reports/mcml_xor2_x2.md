# mcml_xor2_x2

MCML xor2 (A ^ B), 1 steering stage(s) of 2 level(s), tail x2, 40 uA per x1 tail per stage, target swing 350 mV. Area: 128.82 um2.

Pins: A AN B BN Z ZN RFN RFP VDD VSS (every signal differential).

| Quantity | extracted tt | extracted ss | extracted ff |
|---|---:|---:|---:|
| Supply current, uA | 78.3 | 74.1 | 82.8 |
| Swing Z (VDD - low), mV | 328 | 320 | 329 |
| Swing ZN (VDD - low), mV | 328 | 320 | 329 |
| DC gain (min over inputs) | 1.52 | 1.40 | 1.57 |
| Transitions simulated | 12 | 12 | — |
| Function correct after every step | yes | yes | — |
| Function correct in every static state | yes | yes | yes |
| Min delay, ps | 47.1 | 50.8 | — |
| Max delay, ps | 145.3 | 153.4 | — |
| Spread max - min, ps | 98.2 | 102.6 | — |
| Spread bound (spec), ps | 35 | 50 | — |
| Spread within bound | **NO** | **NO** | — |
| Glitching transitions | 0 | 0 | — |
| Headroom VDD-swing-sum(Vds)-Vdsat(tail), mV | 245 | 59 | 414 |
| Tail margin Vds - Vdsat, mV | 245 | 59 | 414 |
| Pin capacitance A, fF | 10.15 | 9.86 | 10.55 |
| Pin capacitance AN, fF | 10.10 | 9.79 | 10.50 |
| Pin capacitance B, fF | 18.30 | 17.90 | 18.80 |
| Pin capacitance BN, fF | 18.37 | 17.96 | 18.87 |
| Pin capacitance RFN, fF | 24.17 | 23.84 | 25.07 |
| Pin capacitance RFP, fF | 13.39 | 12.83 | 14.00 |
| RFP from the replica, V | 0.359 | 0.193 | 0.538 |

## Delay extremes

- extracted tt: min 47.1 ps at `AB 11->10`, max 145.3 ps at `AB 00->10`
- extracted ss: min 50.8 ps at `AB 11->10`, max 153.4 ps at `AB 00->10`
- extracted ff: min — ps at `—`, max — ps at `—`

## Headroom at ss (1.08 V, 125 C, extracted)

Worst ON path (stage Z/ZN, state AB=00, gates AN / BN): Vds of the levels [bottom, top] = [66, 317] mV, Vds(tail) 377 mV, Vdsat(tail) 318 mV, output low 0.760 V (swing 320 mV). Headroom VDD - swing - sum(Vds) - Vdsat = 59 mV; tail margin Vds - Vdsat = 59 mV.

## Timing arcs at tt (extracted), input slew 40 ps

| Arc | sense | rise/fall 1 fF, ps | rise/fall 4 fF, ps | rise/fall 16 fF, ps |
|---|---|---:|---:|---:|
| A -> Z | non_unate | 140.6 / 132.1 | 150.3 / 140.7 | 188.0 / 171.9 |
| B -> Z | non_unate | 43.7 / 44.7 | 48.9 / 50.3 | 70.3 / 74.5 |

Worst case over the side-input conditions that sensitize the arc; per condition and the 20-80 % transitions in the JSON.

Warning (extracted tt): NLDM A (B=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  

## Bench

- Bias as for the buffer: RFN from the x1 tail current into a diode copy of one x1 tail (one stage's fingers of the netlist under test); RFP from an **ideal replica** (x1 half circuit, behavioural loop holding VDD - swing), held by an RC during transients.
- Inputs: ideal differential sources between VDD and VDD - swing, 40 ps 20-80 %. Output load: one schematic mcml_buf_x1 input on the output pair.
- Transitions: one transient (rerun with longer steps if an output has not settled at the end of a step). Combinational cells: every ordered transition between input vectors once (an Eulerian circuit of the complete digraph on the 2^N vectors, simultaneous changes included). Latch: the same over (D, CK), then again with D complemented; a step where CK closes as D changes is a race, checked for nothing and not timed. DFF: a de Bruijn D sequence (every 4-cycle D history), D changing alternately while CK=1 and CK=0. Delay: the causing input's differential crossing to the output's differential crossing (the last one, if the output glitches); after every step the output must have the function's value (sign: else an error); short of 80 % of its DC level is a warning. Run at tt and ss (with the toggle rate); the other corners run the static states, the Liberty tables and setup/hold only (their function is checked in every static state).
- Headroom: operating point of every stage in every static input state (latches brought to their state by their own clock); the ON path (largest current) of each level; reported: the path with the smallest tail margin.
- Setup / hold (sequential): D offset from the related clock edge (dff rising, latch falling) searched in parallel copies (5 points a run, first over [-tcq/2, 1.5 tcq] (setup) and [-tcq, tcq] (hold) with tcq the clock-to-Q delay, moved while all points pass or fail, to a 5 ps window); criterion: Q holds the intended value, right sign and beyond 50 % of its level, 1.9 half periods of the bench clock after the edge (just before the next capturing edge).
- Toggle (dff): divide-by-two, QN->D and Q->DN by name; highest clock at which Q crosses once per period and reaches 80 % of the DC differential swing (k-ary frequency search).
- Pin capacitance: AC at 1 GHz, mean of two input states (dff: slave held by 100 kOhm on Q/QN in that OP only).
- NLDM (JSON, Liberty): input slews 15, 40, 120 ps x loads 1, 4, 16 fF on each output; crossing to crossing, 20-80 % transitions.
