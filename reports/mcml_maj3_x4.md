# mcml_maj3_x4

MCML maj3 ((A & B) | (A & C) | (B & C)), 2 steering stage(s) of 2 level(s), tail x4, 40 uA per x1 tail per stage, target swing 350 mV. Area: 471.74 um2.

Pins: A AN B BN C CN Z ZN RFN RFP VDD VSS (every signal differential).

| Quantity | extracted tt | extracted ss | extracted ff |
|---|---:|---:|---:|
| Supply current, uA | 313.3 | 296.2 | 331.0 |
| Swing Z (VDD - low), mV | 326 | 315 | 328 |
| Swing ZN (VDD - low), mV | 326 | 315 | 328 |
| DC gain (min over inputs) | 1.53 | 1.43 | 1.57 |
| Transitions simulated | 56 | 56 | — |
| Function correct after every step | yes | yes | — |
| Function correct in every static state | yes | yes | yes |
| Min delay, ps | 44.6 | 47.2 | — |
| Max delay, ps | 337.7 | 359.2 | — |
| Spread max - min, ps | 293.1 | 311.9 | — |
| Spread bound (spec), ps | 100 | 140 | — |
| Spread within bound | **NO** | **NO** | — |
| Glitching transitions | 8 | 8 | — |
| Headroom VDD-swing-sum(Vds)-Vdsat(tail), mV | 245 | 59 | 414 |
| Tail margin Vds - Vdsat, mV | 245 | 59 | 414 |
| Pin capacitance A, fF | 44.21 | 43.06 | 45.68 |
| Pin capacitance AN, fF | 43.78 | 42.62 | 45.26 |
| Pin capacitance B, fF | 35.19 | 34.42 | 36.12 |
| Pin capacitance BN, fF | 35.34 | 34.56 | 36.28 |
| Pin capacitance C, fF | 17.32 | 17.16 | 17.62 |
| Pin capacitance CN, fF | 17.39 | 17.21 | 17.68 |
| Pin capacitance RFN, fF | 96.39 | 94.81 | 100.17 |
| Pin capacitance RFP, fF | 50.91 | 48.91 | 53.05 |
| RFP from the replica, V | 0.359 | 0.193 | 0.538 |

## Delay extremes

- extracted tt: min 44.6 ps at `ABC 001->110`, max 337.7 ps at `ABC 101->001`; worst glitch 214 mV differential at `ABC 001->100`
- extracted ss: min 47.2 ps at `ABC 001->110`, max 359.2 ps at `ABC 101->001`; worst glitch 205 mV differential at `ABC 001->100`
- extracted ff: min — ps at `—`, max — ps at `—`

## Headroom at ss (1.08 V, 125 C, extracted)

Worst ON path (stage Z/ZN, state ABC=000, gates XN / AN): Vds of the levels [bottom, top] = [66, 311] mV, Vds(tail) 377 mV, Vdsat(tail) 318 mV, output low 0.754 V (swing 326 mV). Headroom VDD - swing - sum(Vds) - Vdsat = 59 mV; tail margin Vds - Vdsat = 59 mV.

## Timing arcs at tt (extracted), input slew 40 ps

| Arc | sense | rise/fall 1 fF, ps | rise/fall 4 fF, ps | rise/fall 16 fF, ps |
|---|---|---:|---:|---:|
| A -> Z | positive_unate | 307.6 / 309.1 | 313.7 / 314.4 | 336.3 / 333.5 |
| B -> Z | positive_unate | 223.9 / 228.2 | 228.3 / 233.0 | 246.5 / 251.0 |
| C -> Z | positive_unate | 60.9 / 64.4 | 64.2 / 67.6 | 77.7 / 82.1 |

Worst case over the side-input conditions that sensitize the arc; per condition and the 20-80 % transitions in the JSON.

Warning (extracted tt): 8 of 56 transitions glitch (the output crosses to the wrong side and back); worst 214 mV differential at ABC 001->100  
Warning (extracted tt): NLDM A (B=1 & C=0) slew 0 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0 & C=1) slew 0 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1 & C=0) slew 0 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0 & C=1) slew 0 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=1 & C=0) slew 0 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=0 & C=1) slew 0 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1 & C=0) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0 & C=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=0 & C=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=1 & C=0) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=1 & C=0) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=0 & C=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1 & C=0) slew 1 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0 & C=1) slew 1 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1 & C=0) slew 1 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0 & C=1) slew 1 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=1 & C=0) slew 1 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=0 & C=1) slew 1 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1 & C=0) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0 & C=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=0 & C=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=1 & C=0) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=1 & C=0) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=0 & C=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1 & C=0) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0 & C=1) slew 2 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=0 & C=1) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=1 & C=0) slew 2 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=1 & C=0) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=0 & C=1) slew 2 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1 & C=0) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0 & C=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=0 & C=1) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=1 & C=0) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=1 & C=0) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=0 & C=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=1 & C=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM A (B=0 & C=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=0 & C=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=1 & C=0) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=1 & C=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM B (A=0 & C=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): 8 of 56 transitions glitch (the output crosses to the wrong side and back); worst 205 mV differential at ABC 001->100  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 0 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 0 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 0 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 0 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 0 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 0 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 0 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 0 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 0 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 0 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 0 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 0 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 1 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 1 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 1 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 1 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 1 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 1 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 1 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 1 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 1 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 1 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 1 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 1 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 2 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 2 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 2 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=1 & C=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM A (B=0 & C=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=1 & C=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM B (A=0 & C=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1 & C=0) slew 0 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0 & C=1) slew 0 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1 & C=0) slew 0 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0 & C=1) slew 0 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1 & C=0) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0 & C=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=0 & C=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=1 & C=0) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=1 & C=0) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=0 & C=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1 & C=0) slew 1 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0 & C=1) slew 1 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1 & C=0) slew 1 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0 & C=1) slew 1 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1 & C=0) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0 & C=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=0 & C=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=1 & C=0) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=1 & C=0) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=0 & C=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1 & C=0) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0 & C=1) slew 2 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=1 & C=0) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=0 & C=1) slew 2 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1 & C=0) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0 & C=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=0 & C=1) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=1 & C=0) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=1 & C=0) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=0 & C=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=1 & C=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM A (B=0 & C=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=0 & C=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=1 & C=0) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=1 & C=0) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM B (A=0 & C=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  

## Bench

- Bias as for the buffer: RFN from the x1 tail current into a diode copy of one x1 tail (one stage's fingers of the netlist under test); RFP from an **ideal replica** (x1 half circuit, behavioural loop holding VDD - swing), held by an RC during transients.
- Inputs: ideal differential sources between VDD and VDD - swing, 40 ps 20-80 %. Output load: one schematic mcml_buf_x1 input on the output pair.
- Transitions: one transient (rerun with longer steps if an output has not settled at the end of a step). Combinational cells: every ordered transition between input vectors once (an Eulerian circuit of the complete digraph on the 2^N vectors, simultaneous changes included). Latch: the same over (D, CK), then again with D complemented; a step where CK closes as D changes is a race, checked for nothing and not timed. DFF: a de Bruijn D sequence (every 4-cycle D history), D changing alternately while CK=1 and CK=0. Delay: the causing input's differential crossing to the output's differential crossing (the last one, if the output glitches); after every step the output must have the function's value (sign: else an error); short of 80 % of its DC level is a warning. Run at tt and ss (with the toggle rate); the other corners run the static states, the Liberty tables and setup/hold only (their function is checked in every static state).
- Headroom: operating point of every stage in every static input state (latches brought to their state by their own clock); the ON path (largest current) of each level; reported: the path with the smallest tail margin.
- Setup / hold (sequential): D offset from the related clock edge (dff rising, latch falling) searched in parallel copies (5 points a run, first over [-tcq/2, 1.5 tcq] (setup) and [-tcq, tcq] (hold) with tcq the clock-to-Q delay, moved while all points pass or fail, to a 5 ps window); criterion: Q holds the intended value, right sign and beyond 50 % of its level, 1.9 half periods of the bench clock after the edge (just before the next capturing edge).
- Toggle (dff): divide-by-two, QN->D and Q->DN by name; highest clock at which Q crosses once per period and reaches 80 % of the DC differential swing (k-ary frequency search).
- Pin capacitance: AC at 1 GHz, mean of two input states (dff: slave held by 100 kOhm on Q/QN in that OP only).
- NLDM (JSON, Liberty): input slews 15, 40, 120 ps x loads 1, 4, 16 fF on each output; crossing to crossing, 20-80 % transitions.
