# mcml_buf_x4

MCML buf, tail x4, 40 uA per x1 tail (160 uA total), target swing 350 mV. Area: 68.95 um2.

Devices per finger at x1 (W/L um): load PMOS 0.8/0.13, pair NMOS 1.68/0.13, tail NMOS 1.68/0.5.

## Corner tt: 1.2 V, 27 C (`mos_tt`)

| Quantity | Extracted | Schematic |
|---|---:|---:|
| Tail (supply) current, uA | 156.8 | 157.7 |
| Swing per side, mV | 347 | 347 |
| Low level (single-ended), V | 0.853 | 0.852 |
| DC gain (max, differential) | 1.31 | 1.35 |
| Delay FO1 rise, ps | 40.0 | 35.2 |
| Delay FO1 fall, ps | 40.0 | 35.2 |
| Delay FO4 rise, ps | 113.7 | 97.5 |
| Delay FO4 fall, ps | 113.7 | 97.5 |
| Output slew FO1 rise 20-80 %, ps | 102.7 | 85.9 |
| Max toggle rate, GHz | 2.48 | 2.82 |
| Headroom VDD-swing-Vds(pair)-Vdsat(tail), mV (sign-off at ss) | 249 | 264 |
| RFP from the replica, V | 0.362 | 0.367 |

## Corner ss: 1.08 V, 125 C (`mos_ss`)

| Quantity | Extracted | Schematic |
|---|---:|---:|
| Tail (supply) current, uA | 148.3 | 149.6 |
| Swing per side, mV | 344 | 345 |
| Low level (single-ended), V | 0.735 | 0.734 |
| DC gain (max, differential) | 1.24 | 1.28 |
| Delay FO1 rise, ps | 42.2 | 36.9 |
| Delay FO1 fall, ps | 42.4 | 36.9 |
| Delay FO4 rise, ps | 116.1 | 99.1 |
| Delay FO4 fall, ps | 116.3 | 99.1 |
| Output slew FO1 rise 20-80 %, ps | 101.7 | 85.7 |
| Max toggle rate, GHz | 2.54 | 2.92 |
| Headroom VDD-swing-Vds(pair)-Vdsat(tail), mV | 63 | 79 |
| RFP from the replica, V | 0.199 | 0.203 |

## Corner ff: 1.32 V, -40 C (`mos_ff`)

| Quantity | Extracted | Schematic |
|---|---:|---:|
| Tail (supply) current, uA | 165.7 | 166.5 |
| Swing per side, mV | 347 | 348 |
| Low level (single-ended), V | 0.972 | 0.972 |
| DC gain (max, differential) | 1.34 | 1.37 |
| Delay FO1 rise, ps | 38.8 | 34.2 |
| Delay FO1 fall, ps | 38.8 | 34.3 |
| Delay FO4 rise, ps | 111.9 | 96.5 |
| Delay FO4 fall, ps | 111.8 | 96.5 |
| Output slew FO1 rise 20-80 %, ps | 104.0 | 86.6 |
| Max toggle rate, GHz | 2.36 | 2.78 |
| Headroom VDD-swing-Vds(pair)-Vdsat(tail), mV (sign-off at ss) | 417 | 431 |
| RFP from the replica, V | 0.541 | 0.543 |

Headroom at ss (extracted): Vds(pair on) 355 mV, Vds(tail) 381 mV, Vdsat(tail) 318 mV, margin Vds-Vdsat 63 mV.

## Bench

- RFN: the x1 tail current into a diode-connected copy of one x1 tail (shared by all drives, so x4 draws 4x); 1 pF decoupling on RFN. The bench's x1 copies (diode, replica) follow the finger geometry of the netlist under test (narrow fingers carry less current per um). Schematic M cards of drive xN are simulated as N parallel x1 devices (m=N).
- RFP: **ideal replica bias** — an x1 replica half circuit (load, pair on, tail on RFN) and a behavioural source that holds its low output at VDD - swing; RFP is then held by an RC during the transients. The real replica bias cell is not part of this bench.
- Inputs: ideal differential sources between VDD and VDD - swing, 40 ps 20-80 % transition. Loads: FO1 / FO4 copies of the same cell's inputs.
- Delay: input differential crossing to output differential crossing. Slew: 20-80 % of the differential output swing.
- Max toggle rate: highest input frequency (bisection) at which the differential output still reaches 80 % of its full swing, FO1 load; input edges as above or a quarter period if shorter.
- NLDM (JSON): input slews 15, 40, 120 ps x loads 1, 4, 16 fF on each of Z and ZN.
