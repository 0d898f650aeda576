# mcml_maj3_x2

MCML maj3 ((A & B) | (A & C) | (B & C)), 2 steering stage(s) of 2 level(s), tail x2, 40 uA per x1 tail per stage, target swing 350 mV. Area: 259.46 um2.

Pins: A AN B BN C CN Z ZN RFN RFP VDD VSS (every signal differential).

| Quantity | extracted tt | extracted ss | extracted ff |
|---|---:|---:|---:|
| Supply current, uA | 156.7 | 148.1 | 165.5 |
| Swing Z (VDD - low), mV | 326 | 315 | 328 |
| Swing ZN (VDD - low), mV | 326 | 315 | 328 |
| DC gain (min over inputs) | 1.53 | 1.43 | 1.57 |
| Transitions simulated | 56 | 56 | — |
| Function correct after every step | yes | yes | — |
| Function correct in every static state | yes | yes | yes |
| Min delay, ps | 50.4 | 53.7 | — |
| Max delay, ps | 358.2 | 381.2 | — |
| Spread max - min, ps | 307.8 | 327.5 | — |
| Spread bound (spec), ps | 100 | 140 | — |
| Spread within bound | **NO** | **NO** | — |
| Glitching transitions | 8 | 8 | — |
| Headroom VDD-swing-sum(Vds)-Vdsat(tail), mV | 245 | 59 | 414 |
| Tail margin Vds - Vdsat, mV | 245 | 59 | 414 |
| Pin capacitance A, fF | 23.05 | 22.47 | 23.78 |
| Pin capacitance AN, fF | 22.78 | 22.20 | 23.52 |
| Pin capacitance B, fF | 17.93 | 17.54 | 18.39 |
| Pin capacitance BN, fF | 18.02 | 17.63 | 18.49 |
| Pin capacitance C, fF | 8.97 | 8.88 | 9.12 |
| Pin capacitance CN, fF | 8.98 | 8.89 | 9.13 |
| Pin capacitance RFN, fF | 49.25 | 48.46 | 51.13 |
| Pin capacitance RFP, fF | 26.38 | 25.41 | 27.42 |
| RFP from the replica, V | 0.359 | 0.193 | 0.538 |

## Delay extremes

- extracted tt: min 50.4 ps at `ABC 001->110`, max 358.2 ps at `ABC 101->001`; worst glitch 198 mV differential at `ABC 001->100`
- extracted ss: min 53.7 ps at `ABC 001->110`, max 381.2 ps at `ABC 101->001`; worst glitch 191 mV differential at `ABC 001->100`
- extracted ff: min — ps at `—`, max — ps at `—`

## Headroom at ss (1.08 V, 125 C, extracted)

Worst ON path (stage Z/ZN, state ABC=000, gates XN / AN): Vds of the levels [bottom, top] = [66, 311] mV, Vds(tail) 377 mV, Vdsat(tail) 318 mV, output low 0.754 V (swing 326 mV). Headroom VDD - swing - sum(Vds) - Vdsat = 59 mV; tail margin Vds - Vdsat = 59 mV.

## Timing arcs at tt (extracted), input slew 40 ps

| Arc | sense | rise/fall 1 fF, ps | rise/fall 4 fF, ps | rise/fall 16 fF, ps |
|---|---|---:|---:|---:|
| A -> Z | positive_unate | 328.9 / 337.1 | 341.1 / 347.7 | 384.9 / 386.1 |
| B -> Z | positive_unate | 239.1 / 244.5 | 248.6 / 253.6 | 284.0 / 292.8 |
| C -> Z | positive_unate | 64.6 / 68.6 | 71.3 / 76.8 | 100.5 / 106.7 |

Worst case over the side-input conditions that sensitize the arc; per condition and the 20-80 % transitions in the JSON.

Warning (extracted tt): 8 of 56 transitions glitch (the output crosses to the wrong side and back); worst 198 mV differential at ABC 001->100  
Warning (extracted tt): NLDM A (B=1 & C=0) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0 & C=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1 & C=0) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0 & C=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1 & C=0) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0 & C=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1 & C=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0 & C=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=1 & C=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=0 & C=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): 8 of 56 transitions glitch (the output crosses to the wrong side and back); worst 191 mV differential at ABC 001->100  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 1 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 1 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 2 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1 & C=0) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0 & C=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1 & C=0) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0 & C=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1 & C=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0 & C=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  

## Bench

- Bias as for the buffer: RFN from the x1 tail current into a diode copy of one x1 tail (one stage's fingers of the netlist under test); RFP from an **ideal replica** (x1 half circuit, behavioural loop holding VDD - swing), held by an RC during transients.
- Inputs: ideal differential sources between VDD and VDD - swing, 40 ps 20-80 %. Output load: one schematic mcml_buf_x1 input on the output pair.
- Transitions: one transient (rerun with longer steps if an output has not settled at the end of a step). Combinational cells: every ordered transition between input vectors once (an Eulerian circuit of the complete digraph on the 2^N vectors, simultaneous changes included). Latch: the same over (D, CK), then again with D complemented; a step where CK closes as D changes is a race, checked for nothing and not timed. DFF: a de Bruijn D sequence (every 4-cycle D history), D changing alternately while CK=1 and CK=0. Delay: the causing input's differential crossing to the output's differential crossing (the last one, if the output glitches); after every step the output must have the function's value (sign: else an error); short of 80 % of its DC level is a warning. Run at tt and ss (with the toggle rate); the other corners run the static states, the Liberty tables and setup/hold only (their function is checked in every static state).
- Headroom: operating point of every stage in every static input state (latches brought to their state by their own clock); the ON path (largest current) of each level; reported: the path with the smallest tail margin.
- Setup / hold (sequential): D offset from the related clock edge (dff rising, latch falling) searched in parallel copies (5 points a run, first over [-tcq/2, 1.5 tcq] (setup) and [-tcq, tcq] (hold) with tcq the clock-to-Q delay, moved while all points pass or fail, to a 5 ps window); criterion: Q holds the intended value, right sign and beyond 50 % of its level, 1.9 half periods of the bench clock after the edge (just before the next capturing edge).
- Toggle (dff): divide-by-two, QN->D and Q->DN by name; highest clock at which Q crosses once per period and reaches 80 % of the DC differential swing (k-ary frequency search).
- Pin capacitance: AC at 1 GHz, mean of two input states (dff: slave held by 100 kOhm on Q/QN in that OP only).
- NLDM (JSON, Liberty): input slews 15, 40, 120 ps x loads 1, 4, 16 fF on each output; crossing to crossing, 20-80 % transitions.
