# mcml_buf_x1

MCML buf, tail x1, 40 uA per x1 tail (40 uA total), target swing 350 mV. Area: 25.40 um2.

Devices per finger at x1 (W/L um): load PMOS 0.8/0.13, pair NMOS 1.68/0.13, tail NMOS 1.68/0.5.

## Corner tt: 1.2 V, 27 C (`mos_tt`)

| Quantity | Extracted | Schematic |
|---|---:|---:|
| Tail (supply) current, uA | 39.2 | 39.4 |
| Swing per side, mV | 347 | 347 |
| Low level (single-ended), V | 0.853 | 0.852 |
| DC gain (max, differential) | 1.31 | 1.35 |
| Delay FO1 rise, ps | 47.2 | 35.1 |
| Delay FO1 fall, ps | 47.6 | 35.1 |
| Delay FO4 rise, ps | 133.1 | 97.2 |
| Delay FO4 fall, ps | 134.0 | 97.2 |
| Output slew FO1 rise 20-80 %, ps | 122.2 | 85.1 |
| Max toggle rate, GHz | 2.09 | 2.82 |
| Headroom VDD-swing-Vds(pair)-Vdsat(tail), mV (sign-off at ss) | 249 | 264 |
| RFP from the replica, V | 0.362 | 0.367 |

## Corner ss: 1.08 V, 125 C (`mos_ss`)

| Quantity | Extracted | Schematic |
|---|---:|---:|
| Tail (supply) current, uA | 37.1 | 37.4 |
| Swing per side, mV | 344 | 345 |
| Low level (single-ended), V | 0.735 | 0.734 |
| DC gain (max, differential) | 1.24 | 1.28 |
| Delay FO1 rise, ps | 50.1 | 36.9 |
| Delay FO1 fall, ps | 50.6 | 36.9 |
| Delay FO4 rise, ps | 136.7 | 98.9 |
| Delay FO4 fall, ps | 137.7 | 98.9 |
| Output slew FO1 rise 20-80 %, ps | 122.1 | 85.1 |
| Max toggle rate, GHz | 2.14 | 2.92 |
| Headroom VDD-swing-Vds(pair)-Vdsat(tail), mV | 63 | 79 |
| RFP from the replica, V | 0.199 | 0.203 |

## Corner ff: 1.32 V, -40 C (`mos_ff`)

| Quantity | Extracted | Schematic |
|---|---:|---:|
| Tail (supply) current, uA | 41.4 | 41.6 |
| Swing per side, mV | 347 | 348 |
| Low level (single-ended), V | 0.972 | 0.972 |
| DC gain (max, differential) | 1.34 | 1.37 |
| Delay FO1 rise, ps | 45.5 | 34.2 |
| Delay FO1 fall, ps | 45.8 | 34.2 |
| Delay FO4 rise, ps | 130.2 | 96.2 |
| Delay FO4 fall, ps | 131.0 | 96.2 |
| Output slew FO1 rise 20-80 %, ps | 122.8 | 85.6 |
| Max toggle rate, GHz | 2.09 | 2.79 |
| Headroom VDD-swing-Vds(pair)-Vdsat(tail), mV (sign-off at ss) | 417 | 431 |
| RFP from the replica, V | 0.541 | 0.543 |

Headroom at ss (extracted): Vds(pair on) 355 mV, Vds(tail) 381 mV, Vdsat(tail) 318 mV, margin Vds-Vdsat 63 mV.

## Bench

- RFN: the x1 tail current into a diode-connected copy of one x1 tail (shared by all drives, so x1 draws 1x); 1 pF decoupling on RFN. The bench's x1 copies (diode, replica) follow the finger geometry of the netlist under test (narrow fingers carry less current per um). Schematic M cards of drive xN are simulated as N parallel x1 devices (m=N).
- RFP: **ideal replica bias** — an x1 replica half circuit (load, pair on, tail on RFN) and a behavioural source that holds its low output at VDD - swing; RFP is then held by an RC during the transients. The real replica bias cell is not part of this bench.
- Inputs: ideal differential sources between VDD and VDD - swing, 40 ps 20-80 % transition. Loads: FO1 / FO4 copies of the same cell's inputs.
- Delay: input differential crossing to output differential crossing. Slew: 20-80 % of the differential output swing.
- Max toggle rate: highest input frequency (bisection) at which the differential output still reaches 80 % of its full swing, FO1 load; input edges as above or a quarter period if shorter.
- NLDM (JSON): input slews 15, 40, 120 ps x loads 1, 4, 16 fF on each of Z and ZN.
