# mcml_cbit_x1

MCML cbit (S = 0: Q toggles on the rising edge of CK; S = 1: Q takes SI on the rising edge of SCK), 4 steering stage(s) of 2 level(s), tail x1, 40 uA per x1 tail per stage, target swing 350 mV. Area: 315.71 um2.

Pins: CK CKN SCK SCKN S SN SI SIN Q QN RFN RFP VDD VSS (every signal differential).

Devices at x1 (W/L um, x1 multiplies W): tail 1.68/0.5, bottom pair 3.36/0.13, upper pairs 3.36/0.13, PMOS loads 0.8/0.13; no node capacitor.

## Design

Two 2:1 muxes in front of the dff, each a steering stage of its own with S on the bottom level: the clock mux K = S ? SCK : CK steers the tail into the SCK pair (S = 1) or the CK pair (S = 0); the data mux DM = S ? SI : ~Q into the SI pair or the Q pair taken crossed (~Q, no inverter: a differential signal inverts by swapping its wires). The dff's master (K at the bottom, DM on top, transparent while K = 0) and slave (K at the bottom, M on top, transparent while K = 1) follow unchanged. S = 0 counts: K = CK and the master takes ~Q, so Q toggles on every rising CK. S = 1 shifts: K = SCK and the master takes SI.

Why two stages more than the dff: under the two-level rule a stage is one tail under at most two levels of pairs, and each latch already uses both (its clock pair at the bottom, data and hold pairs on top). A select under the latches' clock and data pairs would be a third level (S, then CK / SCK, then the data), so each mux becomes a stage of its own whose output drives the latches like a cell input (the same levels, no level shift). Cost: 4 tails of 40 uA, 160 uA nominal (156.1 uA measured, extracted tt), twice the dff's two tails; the clock mux adds one stage to every clock-to-Q (see the table).

Protocol for S: **S changes only while CK = SCK = 0.** The clock mux passes whichever clock S selects, so S changing while the selected or the newly selected clock is high would cut or make an edge of K. In timing terms: S must have switched before the next rising edge of either clock (its setup against SCK and against CK; the Liberty carries max(measured, 0)), and may change only after the clock of the last edge has fallen, which covers its measured hold (S held in the edge's mode after the edge). Against SCK the edges of S are entering shift mode (the next SCK edge must take SI) and leaving it (the next SCK edge must clock nothing); against CK the same for count mode. S turning, after a rising clock, to the mode of the clock that is high would itself make an edge of K: that is what the protocol forbids, and it has no hold time. The setup values below come from the capture criterion of the bench; where a late S still captures correctly (the mux makes the edge when S arrives) the search reports the value at its limit.

| Quantity | extracted tt | extracted ss | extracted ff | schematic tt |
|---|---:|---:|---:|---:|
| Supply current, uA | 156.1 | 147.6 | 164.8 | 158.4 |
| Swing Q (VDD - low), mV | 319 | 305 | 322 | 330 |
| Swing QN (VDD - low), mV | 318 | 304 | 320 | 330 |
| DC gain (min over inputs) | — | — | — | — |
| Transitions simulated | 49 | 49 | — | 49 |
| Function correct after every step | yes | yes | — | yes |
| Function correct in every static state | yes | yes | yes | yes |
| Min delay, ps | 444.5 | 459.7 | — | 290.4 |
| Max delay, ps | 513.0 | 535.1 | — | 307.5 |
| Spread max - min, ps | 68.4 | 75.3 | — | 17.0 |
| Spread bound (spec), ps | 30 | 45 | — | 30 |
| Spread within bound | **NO** | **NO** | — | yes |
| Glitching transitions | 0 | 0 | — | 0 |
| CK to Q (count mode, S = 0) rise, ps | 481.1 | 500.7 | — | 304.8 |
| CK to Q (count mode, S = 0) fall, ps | 500.3 | 521.0 | — | 304.8 |
| SCK to Q (shift mode, S = 1) rise, ps | 455.5 | 472.8 | — | 292.5 |
| SCK to Q (shift mode, S = 1) fall, ps | 473.4 | 492.9 | — | 292.4 |
| Setup SI rise against SCK, ps | -10.8 | -33.5 | -5.9 | 24.4 |
| Setup SI fall against SCK, ps | 5.4 | -16.8 | 9.8 | 24.4 |
| Hold SI = 1 after SCK rises, ps | 29.0 | 58.1 | 22.5 | 4.1 |
| Hold SI = 0 after SCK rises, ps | 44.1 | 74.9 | 37.1 | 4.1 |
| Setup S rise (enter shift) against SCK, ps | -169.9 | -147.5 | -145.6 | 52.8 |
| Setup S fall (leave shift) against SCK, ps | -181.7 | -163.2 | -174.9 | -101.5 |
| Hold S = 1 after SCK rises, ps | 361.2 | 373.3 | 372.2 | 207.2 |
| Setup S fall (enter count) against CK, ps | 111.3 | 130.1 | 134.8 | 114.3 |
| Setup S rise (leave count) against CK, ps | -250.0 | -244.8 | -230.1 | -131.2 |
| Hold S = 0 after CK rises, ps | 439.6 | 462.4 | 414.4 | 245.5 |
| Max toggle rate (count mode), GHz | 0.56 | 0.55 | — | 1.10 |
| Headroom VDD-swing-sum(Vds)-Vdsat(tail), mV | 244 | 58 | 414 | 274 |
| Tail margin Vds - Vdsat, mV | 244 | 58 | 414 | 274 |
| Pin capacitance CK, fF | 5.07 | 4.95 | 5.19 | 3.96 |
| Pin capacitance CKN, fF | 4.84 | 4.76 | 4.95 | 3.84 |
| Pin capacitance SCK, fF | 5.05 | 4.93 | 5.17 | 3.96 |
| Pin capacitance SCKN, fF | 4.85 | 4.77 | 4.97 | 3.84 |
| Pin capacitance S, fF | 18.60 | 18.29 | 19.01 | 8.66 |
| Pin capacitance SN, fF | 18.73 | 18.45 | 19.11 | 8.67 |
| Pin capacitance SI, fF | 5.02 | 4.92 | 5.15 | 3.91 |
| Pin capacitance SIN, fF | 5.14 | 5.02 | 5.27 | 4.02 |
| Pin capacitance RFN, fF | 53.96 | 52.88 | 56.08 | 34.27 |
| Pin capacitance RFP, fF | 29.71 | 28.80 | 30.61 | 12.47 |
| RFP from the replica, V | 0.359 | 0.193 | 0.538 | 0.362 |

## Delay extremes

- extracted tt: min 444.5 ps at `SCK^ Q 0->1 (SI before: 10, SI changed while SCK=1)`, max 513.0 ps at `CK^ (S=0) Q 1->0, after SI 0->1`
- extracted ss: min 459.7 ps at `SCK^ Q 0->1 (SI before: 10, SI changed while SCK=1)`, max 535.1 ps at `CK^ (S=0) Q 1->0, after SI 0->1`
- extracted ff: min — ps at `—`, max — ps at `—`
- schematic tt: min 290.4 ps at `SCK^ Q 0->1 (SI before: 10, SI changed while SCK=1)`, max 307.5 ps at `CK^ (S=0) Q 1->0, after SI 0->1`

## Headroom at ss (1.08 V, 125 C, extracted)

Worst ON path (stage DM/DMN, state S=0 SI=1 Q=0, gates SN / QN): Vds of the levels [bottom, top] = [64, 321] mV, Vds(tail) 376 mV, Vdsat(tail) 318 mV, output low 0.761 V (swing 319 mV). Headroom VDD - swing - sum(Vds) - Vdsat = 58 mV; tail margin Vds - Vdsat = 58 mV.

## Timing arcs at tt (extracted), input slew 40 ps

| Arc | sense | rise/fall 1 fF, ps | rise/fall 4 fF, ps | rise/fall 16 fF, ps |
|---|---|---:|---:|---:|
| CK -> Q | rising_edge | 441.7 / 458.4 | 459.9 / 475.8 | 527.3 / 540.2 |
| SCK -> Q | rising_edge | 433.0 / 448.8 | 451.1 / 466.9 | 518.3 / 536.9 |

Worst case over the side-input conditions that sensitize the arc; per condition and the 20-80 % transitions in the JSON.

Warning (extracted ff): replica output 0.976 V misses 0.970 V  

## Bench

- Bias as for the buffer: RFN from the x1 tail current into a diode copy of one x1 tail (one stage's fingers of the netlist under test); RFP from an **ideal replica** (x1 half circuit, behavioural loop holding VDD - swing), held by an RC during transients.
- Inputs: ideal differential sources between VDD and VDD - swing, 40 ps 20-80 %. Output load: one schematic mcml_buf_x1 input on the output pair.
- Transitions: one transient (rerun with longer steps if an output has not settled at the end of a step). Combinational cells: every ordered transition between input vectors once (an Eulerian circuit of the complete digraph on the 2^N vectors, simultaneous changes included). Latch: the same over (D, CK), then again with D complemented; a step where CK closes as D changes is a race, checked for nothing and not timed. DFF: a de Bruijn D sequence (every 4-cycle D history), D changing alternately half way through CK=1 and 0.25 half period after CK falls (so D has settled well before the capturing edge: CK->Q, not the setup push-out). Delay: the causing input's differential crossing to the output's differential crossing (the last one, if the output glitches); after every step the output must have the function's value (sign: else an error); short of 80 % of its DC level is a warning. Run at tt and ss (with the toggle rate); the other corners run the static states, the Liberty tables and setup/hold only (their function is checked in every static state).
- Headroom: operating point of every stage in every static input state (latches brought to their state by their own clock); the ON path (largest current) of each level; reported: the path with the smallest tail margin.
- Setup / hold (sequential): D offset from the related clock edge (dff rising, latch falling) searched in parallel copies (5 points a run, first over [-tcq/2, 1.5 tcq] (setup) and [-tcq, tcq] (hold) with tcq the clock-to-Q delay, moved while all points pass or fail, to a 5 ps window); criterion: Q holds the intended value, right sign and beyond 50 % of its level, 1.9 half periods of the bench clock after the edge (just before the next capturing edge).
- Toggle (dff): divide-by-two, QN->D and Q->DN by name; highest clock at which Q crosses once per period and reaches 80 % of the DC differential swing (k-ary frequency search).
- Pin capacitance: AC at 1 GHz, mean of two input states (dff: slave held by 100 kOhm on Q/QN in that OP only).
- NLDM (JSON, Liberty): input slews 15, 40, 120 ps x loads 1, 4, 16 fF on each output; crossing to crossing, 20-80 % transitions.
- Counter bit: the transitions run in shift mode (S = 1) as the dff's with D = SI and CK = SCK, then with CK pulsing while not selected, then in count mode (S = 0) over every ordered pair of {CK edge, SCK pulse, SI toggle} (a de Bruijn sequence B(3, 2), twice: with either Q), then through mode switches with either Q; every S change falls where CK = SCK = 0. The spread is over every timed CK->Q and SCK->Q. Setup / hold: SI against SCK as the dff's D (S = 1); S against SCK and against CK (see the protocol above). Toggle: count mode, Q toggles on CK by itself (S = 0, SCK = SI = 0).
