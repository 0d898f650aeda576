# mcml_dlat_x1

MCML dlat (transparent while CK = 1), 1 steering stage(s) of 2 level(s), tail x1, 40 uA per x1 tail per stage, target swing 350 mV. Area: 79.83 um2.

Pins: D DN CK CKN Q QN RFN RFP VDD VSS (every signal differential).

| Quantity | extracted tt | extracted ss | extracted ff | schematic tt |
|---|---:|---:|---:|---:|
| Supply current, uA | 39.3 | 37.1 | 41.5 | 39.6 |
| Swing Q (VDD - low), mV | 328 | 318 | 330 | 331 |
| Swing QN (VDD - low), mV | 328 | 318 | 330 | 331 |
| DC gain (min over inputs) | 1.59 | 1.54 | 1.58 | 1.66 |
| Transitions simulated | 25 | 25 | — | 25 |
| Function correct after every step | yes | yes | — | yes |
| Function correct in every static state | yes | yes | yes | yes |
| Min delay, ps | 137.3 | 144.8 | — | 96.1 |
| Max delay, ps | 227.6 | 238.6 | — | 169.7 |
| Spread max - min, ps | 90.3 | 93.8 | — | 73.6 |
| Spread bound (spec), ps | 35 | 50 | — | 35 |
| Spread within bound | **NO** | **NO** | — | **NO** |
| Glitching transitions | 0 | 0 | — | 0 |
| Clock to Q rise, ps | 203.1 | 212.3 | — | 150.5 |
| Clock to Q fall, ps | 204.4 | 213.6 | — | 150.5 |
| D to Q rise (transparent), ps | 140.0 | 147.3 | — | 98.9 |
| D to Q fall (transparent), ps | 140.6 | 147.9 | — | 99.7 |
| Setup (D rise), ps | 76.4 | 74.0 | 75.7 | 54.3 |
| Setup (D fall), ps | 73.6 | 71.0 | 73.1 | 54.3 |
| Hold (D rise), ps | -70.7 | -68.0 | -62.6 | -52.2 |
| Hold (D fall), ps | -70.7 | -68.0 | -62.6 | -52.2 |
| Headroom VDD-swing-sum(Vds)-Vdsat(tail), mV | 244 | 58 | 413 | 274 |
| Tail margin Vds - Vdsat, mV | 244 | 58 | 413 | 274 |
| Pin capacitance D, fF | 5.26 | 5.14 | 5.42 | 4.22 |
| Pin capacitance DN, fF | 5.32 | 5.19 | 5.47 | 4.22 |
| Pin capacitance CK, fF | 5.77 | 5.58 | 6.05 | 4.78 |
| Pin capacitance CKN, fF | 4.81 | 4.71 | 4.93 | 3.80 |
| Pin capacitance RFN, fF | 12.75 | 12.58 | 13.20 | 8.33 |
| Pin capacitance RFP, fF | 7.21 | 6.97 | 7.44 | 3.09 |
| RFP from the replica, V | 0.359 | 0.193 | 0.538 | 0.362 |

## Delay extremes

- extracted tt: min 137.3 ps at `DCK 11->01 (D->Q)`, max 227.6 ps at `DCK 10->01 (D,CK->Q)`
- extracted ss: min 144.8 ps at `DCK 11->01 (D->Q)`, max 238.6 ps at `DCK 10->01 (D,CK->Q)`
- extracted ff: min — ps at `—`, max — ps at `—`
- schematic tt: min 96.1 ps at `DCK 01->11 (D->Q)`, max 169.7 ps at `DCK 10->01 (D,CK->Q)`

## Headroom at ss (1.08 V, 125 C, extracted)

Worst ON path (stage Q/QN, state DCK=00 Q=1, gates CKN / Q): Vds of the levels [bottom, top] = [65, 320] mV, Vds(tail) 376 mV, Vdsat(tail) 318 mV, output low 0.762 V (swing 318 mV). Headroom VDD - swing - sum(Vds) - Vdsat = 58 mV; tail margin Vds - Vdsat = 58 mV.

## Timing arcs at tt (extracted), input slew 40 ps

| Arc | sense | rise/fall 1 fF, ps | rise/fall 4 fF, ps | rise/fall 16 fF, ps |
|---|---|---:|---:|---:|
| D -> Q | positive_unate | 129.7 / 124.1 | 147.6 / 139.1 | 220.3 / 191.3 |
| CK -> Q | rising_edge | 197.0 / 198.3 | 216.4 / 217.8 | 286.8 / 292.6 |

Worst case over the side-input conditions that sensitize the arc; per condition and the 20-80 % transitions in the JSON.

Warning (extracted tt): transitions: step lengthened to 1046 ps (1 rerun(s)) for the outputs to settle  
Warning (extracted ss): transitions: step lengthened to 1046 ps (1 rerun(s)) for the outputs to settle  

## Bench

- Bias as for the buffer: RFN from the x1 tail current into a diode copy of one x1 tail (one stage's fingers of the netlist under test); RFP from an **ideal replica** (x1 half circuit, behavioural loop holding VDD - swing), held by an RC during transients.
- Inputs: ideal differential sources between VDD and VDD - swing, 40 ps 20-80 %. Output load: one schematic mcml_buf_x1 input on the output pair.
- Transitions: one transient (rerun with longer steps if an output has not settled at the end of a step). Combinational cells: every ordered transition between input vectors once (an Eulerian circuit of the complete digraph on the 2^N vectors, simultaneous changes included). Latch: the same over (D, CK), then again with D complemented; a step where CK closes as D changes is a race, checked for nothing and not timed. DFF: a de Bruijn D sequence (every 4-cycle D history), D changing alternately while CK=1 and CK=0. Delay: the causing input's differential crossing to the output's differential crossing (the last one, if the output glitches); after every step the output must have the function's value (sign: else an error); short of 80 % of its DC level is a warning. Run at tt and ss (with the toggle rate); the other corners run the static states, the Liberty tables and setup/hold only (their function is checked in every static state).
- Headroom: operating point of every stage in every static input state (latches brought to their state by their own clock); the ON path (largest current) of each level; reported: the path with the smallest tail margin.
- Setup / hold (sequential): D offset from the related clock edge (dff rising, latch falling) searched in parallel copies (5 points a run, first over [-tcq/2, 1.5 tcq] (setup) and [-tcq, tcq] (hold) with tcq the clock-to-Q delay, moved while all points pass or fail, to a 5 ps window); criterion: Q holds the intended value, right sign and beyond 50 % of its level, 1.9 half periods of the bench clock after the edge (just before the next capturing edge).
- Toggle (dff): divide-by-two, QN->D and Q->DN by name; highest clock at which Q crosses once per period and reaches 80 % of the DC differential swing (k-ary frequency search).
- Pin capacitance: AC at 1 GHz, mean of two input states (dff: slave held by 100 kOhm on Q/QN in that OP only).
- NLDM (JSON, Liberty): input slews 15, 40, 120 ps x loads 1, 4, 16 fF on each output; crossing to crossing, 20-80 % transitions.
