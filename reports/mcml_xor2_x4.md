# mcml_xor2_x4

MCML xor2 (A ^ B), 1 steering stage(s) of 2 level(s), tail x4, 40 uA per x1 tail per stage, target swing 350 mV. Area: 235.87 um2.

Pins: A AN B BN Z ZN RFN RFP VDD VSS (every signal differential).

| Quantity | extracted tt | extracted ss | extracted ff |
|---|---:|---:|---:|
| Supply current, uA | 156.7 | 148.1 | 165.5 |
| Swing Z (VDD - low), mV | 328 | 320 | 329 |
| Swing ZN (VDD - low), mV | 328 | 320 | 329 |
| DC gain (min over inputs) | 1.52 | 1.40 | 1.57 |
| Transitions simulated | 12 | 12 | — |
| Function correct after every step | yes | yes | — |
| Function correct in every static state | yes | yes | yes |
| Min delay, ps | 42.5 | 45.7 | — |
| Max delay, ps | 135.5 | 143.1 | — |
| Spread max - min, ps | 93.0 | 97.3 | — |
| Spread bound (spec), ps | 35 | 50 | — |
| Spread within bound | **NO** | **NO** | — |
| Glitching transitions | 0 | 0 | — |
| Headroom VDD-swing-sum(Vds)-Vdsat(tail), mV | 245 | 59 | 414 |
| Tail margin Vds - Vdsat, mV | 245 | 59 | 414 |
| Pin capacitance A, fF | 19.76 | 19.16 | 20.55 |
| Pin capacitance AN, fF | 19.71 | 19.10 | 20.50 |
| Pin capacitance B, fF | 35.92 | 35.11 | 36.91 |
| Pin capacitance BN, fF | 36.04 | 35.22 | 37.04 |
| Pin capacitance RFN, fF | 47.39 | 46.73 | 49.18 |
| Pin capacitance RFP, fF | 25.99 | 24.83 | 27.23 |
| RFP from the replica, V | 0.359 | 0.193 | 0.538 |

## Delay extremes

- extracted tt: min 42.5 ps at `AB 11->10`, max 135.5 ps at `AB 00->10`
- extracted ss: min 45.7 ps at `AB 11->10`, max 143.1 ps at `AB 00->10`
- extracted ff: min — ps at `—`, max — ps at `—`

## Headroom at ss (1.08 V, 125 C, extracted)

Worst ON path (stage Z/ZN, state AB=00, gates AN / BN): Vds of the levels [bottom, top] = [66, 317] mV, Vds(tail) 377 mV, Vdsat(tail) 318 mV, output low 0.760 V (swing 320 mV). Headroom VDD - swing - sum(Vds) - Vdsat = 59 mV; tail margin Vds - Vdsat = 59 mV.

## Timing arcs at tt (extracted), input slew 40 ps

| Arc | sense | rise/fall 1 fF, ps | rise/fall 4 fF, ps | rise/fall 16 fF, ps |
|---|---|---:|---:|---:|
| A -> Z | non_unate | 134.3 / 123.3 | 139.1 / 127.9 | 158.3 / 143.4 |
| B -> Z | non_unate | 39.2 / 40.8 | 41.4 / 43.6 | 50.3 / 54.3 |

Worst case over the side-input conditions that sensitize the arc; per condition and the 20-80 % transitions in the JSON.

Warning (extracted tt): NLDM A (B=0) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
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
