# mcml_dlat_x2

MCML dlat (transparent while CK = 1), 1 steering stage(s) of 2 level(s), tail x2, 40 uA per x1 tail per stage, target swing 350 mV. Area: 132.45 um2.

Pins: D DN CK CKN Q QN RFN RFP VDD VSS (every signal differential).

| Quantity | extracted tt | extracted ss | extracted ff |
|---|---:|---:|---:|
| Supply current, uA | 78.5 | 74.2 | 82.9 |
| Swing Q (VDD - low), mV | 328 | 318 | 330 |
| Swing QN (VDD - low), mV | 328 | 318 | 330 |
| DC gain (min over inputs) | 1.59 | 1.54 | 1.58 |
| Transitions simulated | 25 | 25 | — |
| Function correct after every step | yes | yes | — |
| Function correct in every static state | yes | yes | yes |
| Min delay, ps | 108.1 | 114.7 | — |
| Max delay, ps | 201.5 | 211.5 | — |
| Spread max - min, ps | 93.3 | 96.8 | — |
| Spread bound (spec), ps | 35 | 50 | — |
| Spread within bound | **NO** | **NO** | — |
| Glitching transitions | 0 | 0 | — |
| Clock to Q rise, ps | 174.3 | 180.8 | — |
| Clock to Q fall, ps | 175.1 | 181.5 | — |
| D to Q rise (transparent), ps | 112.8 | 119.4 | — |
| D to Q fall (transparent), ps | 114.0 | 120.6 | — |
| Setup (D rise), ps | 58.2 | 57.9 | 57.5 |
| Setup (D fall), ps | 58.2 | 57.9 | 55.1 |
| Hold (D rise), ps | -51.0 | -47.8 | -47.9 |
| Hold (D fall), ps | -51.0 | -47.8 | -50.3 |
| Headroom VDD-swing-sum(Vds)-Vdsat(tail), mV | 244 | 58 | 413 |
| Tail margin Vds - Vdsat, mV | 244 | 58 | 413 |
| Pin capacitance D, fF | 10.01 | 9.76 | 10.31 |
| Pin capacitance DN, fF | 10.12 | 9.88 | 10.43 |
| Pin capacitance CK, fF | 11.10 | 10.70 | 11.66 |
| Pin capacitance CKN, fF | 9.11 | 8.90 | 9.33 |
| Pin capacitance RFN, fF | 24.31 | 23.97 | 25.20 |
| Pin capacitance RFP, fF | 13.24 | 12.77 | 13.72 |
| RFP from the replica, V | 0.359 | 0.193 | 0.538 |

## Delay extremes

- extracted tt: min 108.1 ps at `DCK 01->11 (D->Q)`, max 201.5 ps at `DCK 10->01 (D,CK->Q)`
- extracted ss: min 114.7 ps at `DCK 01->11 (D->Q)`, max 211.5 ps at `DCK 10->01 (D,CK->Q)`
- extracted ff: min — ps at `—`, max — ps at `—`

## Headroom at ss (1.08 V, 125 C, extracted)

Worst ON path (stage Q/QN, state DCK=00 Q=1, gates CKN / Q): Vds of the levels [bottom, top] = [65, 321] mV, Vds(tail) 376 mV, Vdsat(tail) 318 mV, output low 0.762 V (swing 318 mV). Headroom VDD - swing - sum(Vds) - Vdsat = 58 mV; tail margin Vds - Vdsat = 58 mV.

## Timing arcs at tt (extracted), input slew 40 ps

| Arc | sense | rise/fall 1 fF, ps | rise/fall 4 fF, ps | rise/fall 16 fF, ps |
|---|---|---:|---:|---:|
| D -> Q | positive_unate | 115.8 / 104.0 | 124.8 / 110.1 | 161.1 / 132.1 |
| CK -> Q | rising_edge | 180.0 / 181.3 | 189.2 / 190.7 | 222.4 / 224.9 |

Worst case over the side-input conditions that sensitize the arc; per condition and the 20-80 % transitions in the JSON.

Warning (extracted tt): NLDM D (CK=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted tt): NLDM D (CK=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 2 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ss): NLDM D (CK=1) slew 2 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 0 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 2: output rise not within 10 % of its level at the end of the window  
Warning (extracted ff): NLDM D (CK=1) slew 1 load 2: output fall not within 10 % of its level at the end of the window  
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
