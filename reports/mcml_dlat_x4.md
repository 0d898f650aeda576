# mcml_dlat_x4

MCML dlat (transparent while CK = 1), 1 steering stage(s) of 2 level(s), tail x4, 40 uA per x1 tail per stage, target swing 350 mV. Area: 237.69 um2.

Pins: D DN CK CKN Q QN RFN RFP VDD VSS (every signal differential).

| Quantity | extracted tt | extracted ss | extracted ff |
|---|---:|---:|---:|
| Supply current, uA | 157.0 | 148.4 | 165.8 |
| Swing Q (VDD - low), mV | 327 | 318 | 329 |
| Swing QN (VDD - low), mV | 327 | 318 | 329 |
| DC gain (min over inputs) | 1.59 | 1.54 | 1.58 |
| Transitions simulated | 25 | 25 | — |
| Function correct after every step | yes | yes | — |
| Function correct in every static state | yes | yes | yes |
| Min delay, ps | 101.6 | 107.8 | — |
| Max delay, ps | 189.8 | 199.2 | — |
| Spread max - min, ps | 88.2 | 91.4 | — |
| Spread bound (spec), ps | 35 | 50 | — |
| Spread within bound | **NO** | **NO** | — |
| Glitching transitions | 0 | 0 | — |
| Clock to Q rise, ps | 164.4 | 170.6 | — |
| Clock to Q fall, ps | 165.0 | 171.1 | — |
| D to Q rise (transparent), ps | 105.2 | 111.4 | — |
| D to Q fall (transparent), ps | 106.2 | 112.4 | — |
| Setup (D rise), ps | 50.3 | 49.8 | 47.8 |
| Setup (D fall), ps | 48.0 | 47.5 | 47.8 |
| Hold (D rise), ps | -43.5 | -40.3 | -43.2 |
| Hold (D fall), ps | -43.5 | -42.7 | -43.2 |
| Headroom VDD-swing-sum(Vds)-Vdsat(tail), mV | 244 | 58 | 413 |
| Tail margin Vds - Vdsat, mV | 244 | 58 | 413 |
| Pin capacitance D, fF | 19.50 | 19.00 | 20.11 |
| Pin capacitance DN, fF | 19.62 | 19.12 | 20.23 |
| Pin capacitance CK, fF | 21.63 | 20.84 | 22.75 |
| Pin capacitance CKN, fF | 17.69 | 17.28 | 18.14 |
| Pin capacitance RFN, fF | 47.44 | 46.77 | 49.21 |
| Pin capacitance RFP, fF | 25.35 | 24.39 | 26.33 |
| RFP from the replica, V | 0.359 | 0.193 | 0.538 |

## Delay extremes

- extracted tt: min 101.6 ps at `DCK 01->11 (D->Q)`, max 189.8 ps at `DCK 10->01 (D,CK->Q)`
- extracted ss: min 107.8 ps at `DCK 01->11 (D->Q)`, max 199.2 ps at `DCK 10->01 (D,CK->Q)`
- extracted ff: min — ps at `—`, max — ps at `—`

## Headroom at ss (1.08 V, 125 C, extracted)

Worst ON path (stage Q/QN, state DCK=10 Q=0, gates CKN / QN): Vds of the levels [bottom, top] = [65, 321] mV, Vds(tail) 376 mV, Vdsat(tail) 318 mV, output low 0.762 V (swing 318 mV). Headroom VDD - swing - sum(Vds) - Vdsat = 58 mV; tail margin Vds - Vdsat = 58 mV.

## Timing arcs at tt (extracted), input slew 40 ps

| Arc | sense | rise/fall 1 fF, ps | rise/fall 4 fF, ps | rise/fall 16 fF, ps |
|---|---|---:|---:|---:|
| D -> Q | positive_unate | 109.3 / 92.7 | 113.7 / 95.0 | 131.8 / 105.4 |
| CK -> Q | rising_edge | 170.6 / 173.2 | 174.7 / 178.1 | 190.6 / 196.8 |

Worst case over the side-input conditions that sensitize the arc; per condition and the 20-80 % transitions in the JSON.

Warning (extracted tt): NLDM D (CK=1) slew 0 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 0 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 0 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 0 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 0 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 1 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 1 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 1 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 1 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 1 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 0 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 1 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 2 load 0: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 2 load 0: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 2 load 1: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 2 load 1: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  

## Bench

- Bias as for the buffer: RFN from the x1 tail current into a diode copy of one x1 tail (one stage's fingers of the netlist under test); RFP from an **ideal replica** (x1 half circuit, behavioural loop holding VDD - swing), held by an RC during transients.
- Inputs: ideal differential sources between VDD and VDD - swing, 40 ps 20-80 %. Output load: one schematic mcml_buf_x1 input on the output pair.
- Transitions: one transient (rerun with longer steps if an output has not settled at the end of a step). Combinational cells: every ordered transition between input vectors once (an Eulerian circuit of the complete digraph on the 2^N vectors, simultaneous changes included). Latch: the same over (D, CK), then again with D complemented; a step where CK closes as D changes is a race, checked for nothing and not timed. DFF: a de Bruijn D sequence (every 4-cycle D history), D changing alternately while CK=1 and CK=0. Delay: the causing input's differential crossing to the output's differential crossing (the last one, if the output glitches); after every step the output must have the function's value (sign: else an error); short of 80 % of its DC level is a warning. Run at tt and ss (with the toggle rate); the other corners run the static states, the Liberty tables and setup/hold only (their function is checked in every static state).
- Headroom: operating point of every stage in every static input state (latches brought to their state by their own clock); the ON path (largest current) of each level; reported: the path with the smallest tail margin.
- Setup / hold (sequential): D offset from the related clock edge (dff rising, latch falling) searched in parallel copies (5 points a run, first over [-tcq/2, 1.5 tcq] (setup) and [-tcq, tcq] (hold) with tcq the clock-to-Q delay, moved while all points pass or fail, to a 5 ps window); criterion: Q holds the intended value, right sign and beyond 50 % of its level, 1.9 half periods of the bench clock after the edge (just before the next capturing edge).
- Toggle (dff): divide-by-two, QN->D and Q->DN by name; highest clock at which Q crosses once per period and reaches 80 % of the DC differential swing (k-ary frequency search).
- Pin capacitance: AC at 1 GHz, mean of two input states (dff: slave held by 100 kOhm on Q/QN in that OP only).
- NLDM (JSON, Liberty): input slews 15, 40, 120 ps x loads 1, 4, 16 fF on each output; crossing to crossing, 20-80 % transitions.
