# mcml_and2_x1

MCML and2 (A & B), 1 steering stage(s) of 2 level(s), tail x1, 40 uA per x1 tail per stage, target swing 350 mV. Area: 56.25 um2.

Pins: A AN B BN Z ZN RFN RFP VDD VSS (every signal differential).

| Quantity | extracted tt | extracted ss | extracted ff | schematic tt |
|---|---:|---:|---:|---:|
| Supply current, uA | 39.5 | 37.5 | 41.7 | 39.9 |
| Swing Z (VDD - low), mV | 330 | 326 | 330 | 333 |
| Swing ZN (VDD - low), mV | 325 | 315 | 328 | 329 |
| DC gain (min over inputs) | 1.52 | 1.43 | 1.56 | 1.60 |
| Transitions simulated | 12 | 12 | — | 12 |
| Function correct after every step | yes | yes | — | yes |
| Function correct in every static state | yes | yes | yes | yes |
| Min delay, ps | 44.9 | 46.5 | — | 36.6 |
| Max delay, ps | 128.1 | 136.3 | — | 100.8 |
| Spread max - min, ps | 83.3 | 89.8 | — | 64.2 |
| Spread bound (spec), ps | 35 | 50 | — | 35 |
| Spread within bound | **NO** | **NO** | — | **NO** |
| Glitching transitions | 0 | 0 | — | 0 |
| Headroom VDD-swing-sum(Vds)-Vdsat(tail), mV | 245 | 59 | 414 | 275 |
| Tail margin Vds - Vdsat, mV | 245 | 59 | 414 | 275 |
| Pin capacitance A, fF | 5.29 | 5.15 | 5.48 | 4.32 |
| Pin capacitance AN, fF | 4.90 | 4.83 | 5.00 | 3.86 |
| Pin capacitance B, fF | 5.50 | 5.34 | 5.69 | 4.29 |
| Pin capacitance BN, fF | 4.90 | 4.81 | 5.00 | 3.89 |
| Pin capacitance RFN, fF | 11.67 | 11.44 | 12.13 | 8.38 |
| Pin capacitance RFP, fF | 6.66 | 6.31 | 7.04 | 3.43 |
| RFP from the replica, V | 0.359 | 0.193 | 0.538 | 0.362 |

## Delay extremes

- extracted tt: min 44.9 ps at `AB 11->00`, max 128.1 ps at `AB 00->11`
- extracted ss: min 46.5 ps at `AB 11->00`, max 136.3 ps at `AB 00->11`
- extracted ff: min — ps at `—`, max — ps at `—`
- schematic tt: min 36.6 ps at `AB 11->00`, max 100.8 ps at `AB 00->11`

## Headroom at ss (1.08 V, 125 C, extracted)

Worst ON path (stage Z/ZN, state AB=10, gates A / BN): Vds of the levels [bottom, top] = [66, 311] mV, Vds(tail) 377 mV, Vdsat(tail) 318 mV, output low 0.754 V (swing 326 mV). Headroom VDD - swing - sum(Vds) - Vdsat = 59 mV; tail margin Vds - Vdsat = 59 mV.

## Timing arcs at tt (extracted), input slew 40 ps

| Arc | sense | rise/fall 1 fF, ps | rise/fall 4 fF, ps | rise/fall 16 fF, ps |
|---|---|---:|---:|---:|
| A -> Z | positive_unate | 104.4 / 69.6 | 122.7 / 89.7 | 198.3 / 158.3 |
| B -> Z | positive_unate | 53.2 / 49.4 | 68.5 / 64.5 | 130.5 / 123.7 |

Worst case over the side-input conditions that sensitize the arc; per condition and the 20-80 % transitions in the JSON.


## Bench

- Bias as for the buffer: RFN from the x1 tail current into a diode copy of one x1 tail (one stage's fingers of the netlist under test); RFP from an **ideal replica** (x1 half circuit, behavioural loop holding VDD - swing), held by an RC during transients.
- Inputs: ideal differential sources between VDD and VDD - swing, 40 ps 20-80 %. Output load: one schematic mcml_buf_x1 input on the output pair.
- Transitions: one transient (rerun with longer steps if an output has not settled at the end of a step). Combinational cells: every ordered transition between input vectors once (an Eulerian circuit of the complete digraph on the 2^N vectors, simultaneous changes included). Latch: the same over (D, CK), then again with D complemented; a step where CK closes as D changes is a race, checked for nothing and not timed. DFF: a de Bruijn D sequence (every 4-cycle D history), D changing alternately while CK=1 and CK=0. Delay: the causing input's differential crossing to the output's differential crossing (the last one, if the output glitches); after every step the output must have the function's value (sign: else an error); short of 80 % of its DC level is a warning. Run at tt and ss (with the toggle rate); the other corners run the static states, the Liberty tables and setup/hold only (their function is checked in every static state).
- Headroom: operating point of every stage in every static input state (latches brought to their state by their own clock); the ON path (largest current) of each level; reported: the path with the smallest tail margin.
- Setup / hold (sequential): D offset from the related clock edge (dff rising, latch falling) searched in parallel copies (5 points a run, first over [-tcq/2, 1.5 tcq] (setup) and [-tcq, tcq] (hold) with tcq the clock-to-Q delay, moved while all points pass or fail, to a 5 ps window); criterion: Q holds the intended value, right sign and beyond 50 % of its level, 1.9 half periods of the bench clock after the edge (just before the next capturing edge).
- Toggle (dff): divide-by-two, QN->D and Q->DN by name; highest clock at which Q crosses once per period and reaches 80 % of the DC differential swing (k-ary frequency search).
- Pin capacitance: AC at 1 GHz, mean of two input states (dff: slave held by 100 kOhm on Q/QN in that OP only).
- NLDM (JSON, Liberty): input slews 15, 40, 120 ps x loads 1, 4, 16 fF on each output; crossing to crossing, 20-80 % transitions.
