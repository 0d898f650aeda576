# mcml_maj3_x1

MCML maj3 ((A & B) | (A & C) | (B & C)), 2 steering stage(s) of 2 level(s), tail x1, 40 uA per x1 tail per stage, target swing 350 mV. Area: 156.04 um2.

Pins: A AN B BN C CN Z ZN RFN RFP VDD VSS (every signal differential).

| Quantity | extracted tt | extracted ss | extracted ff | schematic tt |
|---|---:|---:|---:|---:|
| Supply current, uA | 78.3 | 74.1 | 82.8 | 79.1 |
| Swing Z (VDD - low), mV | 326 | 315 | 328 | 330 |
| Swing ZN (VDD - low), mV | 326 | 315 | 328 | 330 |
| DC gain (min over inputs) | 1.53 | 1.43 | 1.57 | 1.61 |
| Transitions simulated | 56 | 56 | — | 56 |
| Function correct after every step | yes | yes | — | yes |
| Function correct in every static state | yes | yes | yes | yes |
| Min delay, ps | 62.7 | 66.5 | — | 45.1 |
| Max delay, ps | 398.3 | 424.3 | — | 257.2 |
| Spread max - min, ps | 335.6 | 357.8 | — | 212.0 |
| Spread bound (spec), ps | 100 | 140 | — | 100 |
| Spread within bound | **NO** | **NO** | — | **NO** |
| Glitching transitions | 8 | 8 | — | 8 |
| Headroom VDD-swing-sum(Vds)-Vdsat(tail), mV | 245 | 59 | 414 | 274 |
| Tail margin Vds - Vdsat, mV | 245 | 59 | 414 | 274 |
| Pin capacitance A, fF | 12.37 | 12.08 | 12.74 | 8.69 |
| Pin capacitance AN, fF | 12.23 | 11.94 | 12.60 | 8.69 |
| Pin capacitance B, fF | 9.26 | 9.07 | 9.49 | 7.78 |
| Pin capacitance BN, fF | 9.32 | 9.12 | 9.55 | 7.78 |
| Pin capacitance C, fF | 4.73 | 4.69 | 4.81 | 3.70 |
| Pin capacitance CN, fF | 4.75 | 4.70 | 4.82 | 3.70 |
| Pin capacitance RFN, fF | 25.77 | 25.37 | 26.71 | 16.81 |
| Pin capacitance RFP, fF | 14.26 | 13.80 | 14.76 | 6.28 |
| RFP from the replica, V | 0.359 | 0.193 | 0.538 | 0.362 |

## Delay extremes

- extracted tt: min 62.7 ps at `ABC 001->110`, max 398.3 ps at `ABC 101->001`; worst glitch 174 mV differential at `ABC 001->100`
- extracted ss: min 66.5 ps at `ABC 001->110`, max 424.3 ps at `ABC 101->001`; worst glitch 168 mV differential at `ABC 001->100`
- extracted ff: min — ps at `—`, max — ps at `—`
- schematic tt: min 45.1 ps at `ABC 001->110`, max 257.2 ps at `ABC 010->110`; worst glitch 172 mV differential at `ABC 001->100`

## Headroom at ss (1.08 V, 125 C, extracted)

Worst ON path (stage Z/ZN, state ABC=000, gates XN / AN): Vds of the levels [bottom, top] = [66, 311] mV, Vds(tail) 377 mV, Vdsat(tail) 318 mV, output low 0.754 V (swing 326 mV). Headroom VDD - swing - sum(Vds) - Vdsat = 59 mV; tail margin Vds - Vdsat = 59 mV.

## Timing arcs at tt (extracted), input slew 40 ps

| Arc | sense | rise/fall 1 fF, ps | rise/fall 4 fF, ps | rise/fall 16 fF, ps |
|---|---|---:|---:|---:|
| A -> Z | positive_unate | 365.7 / 379.7 | 388.7 / 401.6 | 472.8 / 477.1 |
| B -> Z | positive_unate | 265.1 / 273.0 | 284.7 / 292.6 | 355.1 / 369.6 |
| C -> Z | positive_unate | 72.5 / 78.7 | 88.8 / 94.8 | 150.1 / 158.4 |

Worst case over the side-input conditions that sensitize the arc; per condition and the 20-80 % transitions in the JSON.

Warning (extracted tt): 8 of 56 transitions glitch (the output crosses to the wrong side and back); worst 174 mV differential at ABC 001->100  
Warning (extracted ss): 8 of 56 transitions glitch (the output crosses to the wrong side and back); worst 168 mV differential at ABC 001->100  
Warning (schematic tt): 8 of 56 transitions glitch (the output crosses to the wrong side and back); worst 172 mV differential at ABC 001->100  

## Bench

- Bias as for the buffer: RFN from the x1 tail current into a diode copy of one x1 tail (one stage's fingers of the netlist under test); RFP from an **ideal replica** (x1 half circuit, behavioural loop holding VDD - swing), held by an RC during transients.
- Inputs: ideal differential sources between VDD and VDD - swing, 40 ps 20-80 %. Output load: one schematic mcml_buf_x1 input on the output pair.
- Transitions: one transient (rerun with longer steps if an output has not settled at the end of a step). Combinational cells: every ordered transition between input vectors once (an Eulerian circuit of the complete digraph on the 2^N vectors, simultaneous changes included). Latch: the same over (D, CK), then again with D complemented; a step where CK closes as D changes is a race, checked for nothing and not timed. DFF: a de Bruijn D sequence (every 4-cycle D history), D changing alternately while CK=1 and CK=0. Delay: the causing input's differential crossing to the output's differential crossing (the last one, if the output glitches); after every step the output must have the function's value (sign: else an error); short of 80 % of its DC level is a warning. Run at tt and ss (with the toggle rate); the other corners run the static states, the Liberty tables and setup/hold only (their function is checked in every static state).
- Headroom: operating point of every stage in every static input state (latches brought to their state by their own clock); the ON path (largest current) of each level; reported: the path with the smallest tail margin.
- Setup / hold (sequential): D offset from the related clock edge (dff rising, latch falling) searched in parallel copies (5 points a run, first over [-tcq/2, 1.5 tcq] (setup) and [-tcq, tcq] (hold) with tcq the clock-to-Q delay, moved while all points pass or fail, to a 5 ps window); criterion: Q holds the intended value, right sign and beyond 50 % of its level, 1.9 half periods of the bench clock after the edge (just before the next capturing edge).
- Toggle (dff): divide-by-two, QN->D and Q->DN by name; highest clock at which Q crosses once per period and reaches 80 % of the DC differential swing (k-ary frequency search).
- Pin capacitance: AC at 1 GHz, mean of two input states (dff: slave held by 100 kOhm on Q/QN in that OP only).
- NLDM (JSON, Liberty): input slews 15, 40, 120 ps x loads 1, 4, 16 fF on each output; crossing to crossing, 20-80 % transitions.
