# mcml_xor3_x1

MCML xor3 (A ^ B ^ C), 2 steering stage(s) of 2 level(s), tail x1, 40 uA per x1 tail per stage, target swing 350 mV. Area: 152.41 um2.

Pins: A AN B BN C CN Z ZN RFN RFP VDD VSS (every signal differential).

| Quantity | extracted tt | extracted ss | extracted ff | schematic tt |
|---|---:|---:|---:|---:|
| Supply current, uA | 78.3 | 74.1 | 82.8 | 79.1 |
| Swing Z (VDD - low), mV | 326 | 315 | 328 | 330 |
| Swing ZN (VDD - low), mV | 326 | 315 | 328 | 330 |
| DC gain (min over inputs) | 1.49 | 1.35 | 1.55 | 1.58 |
| Transitions simulated | 56 | 56 | — | 56 |
| Function correct after every step | yes | yes | — | yes |
| Function correct in every static state | yes | yes | yes | yes |
| Min delay, ps | 60.3 | 64.3 | — | 43.1 |
| Max delay, ps | 377.9 | 401.6 | — | 256.7 |
| Spread max - min, ps | 317.6 | 337.3 | — | 213.6 |
| Spread bound (spec), ps | 100 | 140 | — | 100 |
| Spread within bound | **NO** | **NO** | — | **NO** |
| Glitching transitions | 16 | 16 | — | 16 |
| Headroom VDD-swing-sum(Vds)-Vdsat(tail), mV | 245 | 59 | 414 | 275 |
| Tail margin Vds - Vdsat, mV | 245 | 59 | 414 | 275 |
| Pin capacitance A, fF | 5.34 | 5.18 | 5.54 | 4.33 |
| Pin capacitance AN, fF | 5.34 | 5.18 | 5.54 | 4.33 |
| Pin capacitance B, fF | 9.25 | 9.06 | 9.48 | 7.78 |
| Pin capacitance BN, fF | 9.29 | 9.10 | 9.52 | 7.78 |
| Pin capacitance C, fF | 9.45 | 9.24 | 9.70 | 7.89 |
| Pin capacitance CN, fF | 9.44 | 9.23 | 9.68 | 7.89 |
| Pin capacitance RFN, fF | 25.47 | 25.11 | 26.38 | 16.81 |
| Pin capacitance RFP, fF | 14.34 | 13.84 | 14.88 | 6.29 |
| RFP from the replica, V | 0.359 | 0.193 | 0.538 | 0.362 |

## Delay extremes

- extracted tt: min 60.3 ps at `ABC 111->110`, max 377.9 ps at `ABC 000->100`; worst glitch 166 mV differential at `ABC 001->100`
- extracted ss: min 64.3 ps at `ABC 111->110`, max 401.6 ps at `ABC 000->100`; worst glitch 161 mV differential at `ABC 001->100`
- extracted ff: min — ps at `—`, max — ps at `—`
- schematic tt: min 43.1 ps at `ABC 010->011`, max 256.7 ps at `ABC 000->100`; worst glitch 172 mV differential at `ABC 001->100`

## Headroom at ss (1.08 V, 125 C, extracted)

Worst ON path (stage X/XN, state ABC=000, gates AN / BN): Vds of the levels [bottom, top] = [66, 317] mV, Vds(tail) 377 mV, Vdsat(tail) 318 mV, output low 0.760 V (swing 320 mV). Headroom VDD - swing - sum(Vds) - Vdsat = 59 mV; tail margin Vds - Vdsat = 59 mV.

## Timing arcs at tt (extracted), input slew 40 ps

| Arc | sense | rise/fall 1 fF, ps | rise/fall 4 fF, ps | rise/fall 16 fF, ps |
|---|---|---:|---:|---:|
| A -> Z | non_unate | 371.6 / 365.7 | 392.1 / 385.9 | 470.5 / 458.9 |
| B -> Z | non_unate | 258.9 / 257.0 | 278.3 / 276.8 | 348.6 / 347.9 |
| C -> Z | non_unate | 52.7 / 51.9 | 67.0 / 66.3 | 126.2 / 125.5 |

Worst case over the side-input conditions that sensitize the arc; per condition and the 20-80 % transitions in the JSON.

Warning (extracted tt): 16 of 56 transitions glitch (the output crosses to the wrong side and back); worst 166 mV differential at ABC 001->100  
Warning (extracted ss): 16 of 56 transitions glitch (the output crosses to the wrong side and back); worst 161 mV differential at ABC 001->100  
Warning (schematic tt): 16 of 56 transitions glitch (the output crosses to the wrong side and back); worst 172 mV differential at ABC 001->100  

## Bench

- Bias as for the buffer: RFN from the x1 tail current into a diode copy of one x1 tail (one stage's fingers of the netlist under test); RFP from an **ideal replica** (x1 half circuit, behavioural loop holding VDD - swing), held by an RC during transients.
- Inputs: ideal differential sources between VDD and VDD - swing, 40 ps 20-80 %. Output load: one schematic mcml_buf_x1 input on the output pair.
- Transitions: one transient (rerun with longer steps if an output has not settled at the end of a step). Combinational cells: every ordered transition between input vectors once (an Eulerian circuit of the complete digraph on the 2^N vectors, simultaneous changes included). Latch: the same over (D, CK), then again with D complemented; a step where CK closes as D changes is a race, checked for nothing and not timed. DFF: a de Bruijn D sequence (every 4-cycle D history), D changing alternately while CK=1 and CK=0. Delay: the causing input's differential crossing to the output's differential crossing (the last one, if the output glitches); after every step the output must have the function's value (sign: else an error); short of 80 % of its DC level is a warning. Run at tt and ss (with the toggle rate); the other corners run the static states, the Liberty tables and setup/hold only (their function is checked in every static state).
- Headroom: operating point of every stage in every static input state (latches brought to their state by their own clock); the ON path (largest current) of each level; reported: the path with the smallest tail margin.
- Setup / hold (sequential): D offset from the related clock edge (dff rising, latch falling) searched in parallel copies (5 points a run, first over [-tcq/2, 1.5 tcq] (setup) and [-tcq, tcq] (hold) with tcq the clock-to-Q delay, moved while all points pass or fail, to a 5 ps window); criterion: Q holds the intended value, right sign and beyond 50 % of its level, 1.9 half periods of the bench clock after the edge (just before the next capturing edge).
- Toggle (dff): divide-by-two, QN->D and Q->DN by name; highest clock at which Q crosses once per period and reaches 80 % of the DC differential swing (k-ary frequency search).
- Pin capacitance: AC at 1 GHz, mean of two input states (dff: slave held by 100 kOhm on Q/QN in that OP only).
- NLDM (JSON, Liberty): input slews 15, 40, 120 ps x loads 1, 4, 16 fF on each output; crossing to crossing, 20-80 % transitions.
