# mcml_replica: replica bias

Area 105.12 x 3.78 um = 397.354 um2. Reference current into RFN: 40 uA. Swing target 0.35 V +/- 10%.

Bench: N schematic x1 buffers (A high) biased by the replica; the replica is the schematic (sch) or the kpex 2.5D CC extraction of the layout (pex). Every corner and temperature runs on both. Loop broken at the replica load's gate; own I is the VDD pin plus the reference current.

| corner | T (C) | VDD | view | RFN | RFP | swing (V) | err | PM (deg) | UGF (MHz) | loop gain (dB) | own I (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss x1 | -40 | 1.08 | sch | 0.626 | 0.168 | 0.3306 | -5.5 % | 62.3 | 70.3 | 34.8 | 120.9 |
| ss x1 | -40 | 1.08 | pex | 0.626 | 0.169 | 0.3335 | -4.7 % | 54.1 | 68.7 | 35.5 | 120.9 |
| ss x1 | 27 | 1.08 | sch | 0.623 | 0.173 | 0.3381 | -3.4 % | 67.6 | 54.7 | 29.5 | 122.3 |
| ss x1 | 27 | 1.08 | pex | 0.623 | 0.174 | 0.3415 | -2.4 % | 59.9 | 54.2 | 30.3 | 122.3 |
| ss x1 | 125 | 1.08 | sch | 0.625 | 0.198 | 0.3471 | -0.8 % | 74.7 | 37.5 | 24.7 | 123.6 |
| ss x1 | 125 | 1.08 | pex | 0.625 | 0.199 | 0.3513 | +0.4 % | 67.7 | 37.9 | 25.5 | 123.6 |
| tt x1 | -40 | 1.2 | sch | 0.569 | 0.353 | 0.3457 | -1.2 % | 59.7 | 84.0 | 44.2 | 128.8 |
| tt x1 | -40 | 1.2 | pex | 0.569 | 0.353 | 0.3492 | -0.2 % | 51.5 | 82.1 | 44.9 | 128.8 |
| tt x1 | 27 | 1.2 | sch | 0.566 | 0.363 | 0.3498 | -0.1 % | 65.0 | 64.6 | 41.4 | 130.1 |
| tt x1 | 27 | 1.2 | pex | 0.566 | 0.363 | 0.3539 | +1.1 % | 57.2 | 64.2 | 42.2 | 130.1 |
| tt x1 | 125 | 1.2 | sch | 0.566 | 0.393 | 0.3553 | +1.5 % | 71.4 | 44.0 | 37.1 | 131.4 |
| tt x1 | 125 | 1.2 | pex | 0.566 | 0.395 | 0.3607 | +3.1 % | 64.5 | 44.8 | 38.0 | 131.3 |
| ff x1 | -40 | 1.32 | sch | 0.514 | 0.543 | 0.3601 | +2.9 % | 55.7 | 103.3 | 46.0 | 136.6 |
| ff x1 | -40 | 1.32 | pex | 0.514 | 0.544 | 0.3640 | +4.0 % | 47.4 | 100.4 | 46.8 | 136.6 |
| ff x1 | 27 | 1.32 | sch | 0.510 | 0.559 | 0.3616 | +3.3 % | 61.4 | 79.9 | 43.9 | 137.3 |
| ff x1 | 27 | 1.32 | pex | 0.510 | 0.559 | 0.3664 | +4.7 % | 53.2 | 79.1 | 44.8 | 137.3 |
| ff x1 | 125 | 1.32 | sch | 0.510 | 0.597 | 0.3644 | +4.1 % | 68.1 | 54.7 | 40.8 | 137.9 |
| ff x1 | 125 | 1.32 | pex | 0.510 | 0.598 | 0.3706 | +5.9 % | 60.6 | 55.5 | 41.8 | 137.8 |
| ss x10 | 125 | 1.08 | sch | 0.625 | 0.198 | 0.3471 | -0.8 % | 75.5 | 35.7 | 24.7 | 123.6 |
| ss x10 | 125 | 1.08 | pex | 0.625 | 0.199 | 0.3513 | +0.4 % | 68.7 | 36.2 | 25.5 | 123.6 |
| ss x100 | 125 | 1.08 | sch | 0.625 | 0.198 | 0.3471 | -0.8 % | 80.7 | 24.1 | 24.7 | 123.6 |
| ss x100 | 125 | 1.08 | pex | 0.625 | 0.199 | 0.3513 | +0.4 % | 75.4 | 25.0 | 25.5 | 123.6 |
| ss x1000 | 125 | 1.08 | sch | 0.625 | 0.198 | 0.3471 | -0.8 % | 89.6 | 5.6 | 24.7 | 123.6 |
| ss x1000 | 125 | 1.08 | pex | 0.625 | 0.199 | 0.3514 | +0.4 % | 87.9 | 5.9 | 25.5 | 123.6 |
| ff x10 | -40 | 1.32 | sch | 0.514 | 0.543 | 0.3601 | +2.9 % | 57.2 | 97.8 | 46.0 | 136.6 |
| ff x10 | -40 | 1.32 | pex | 0.514 | 0.544 | 0.3640 | +4.0 % | 48.9 | 95.7 | 46.8 | 136.6 |
| ff x100 | -40 | 1.32 | sch | 0.514 | 0.543 | 0.3601 | +2.9 % | 67.7 | 62.7 | 46.0 | 136.6 |
| ff x100 | -40 | 1.32 | pex | 0.514 | 0.544 | 0.3641 | +4.0 % | 60.7 | 63.5 | 46.8 | 136.6 |
| ff x1000 | -40 | 1.32 | sch | 0.514 | 0.543 | 0.3602 | +2.9 % | 83.8 | 13.4 | 45.9 | 136.6 |
| ff x1000 | -40 | 1.32 | pex | 0.514 | 0.544 | 0.3641 | +4.0 % | 81.8 | 14.1 | 46.7 | 136.6 |

Start-up (VDD and reference 0 -> on in 10 ns, one x1 cell):

| corner | T (C) | sch final swing | sch start-up (ns) | pex final swing | pex start-up (ns) |
|---|---|---|---|---|---|
| ss | 125 | 0.3471 | 84 | 0.3513 | 88 |
| tt | 27 | 0.3498 | 68 | 0.3539 | 70 |
| ff | -40 | 0.3601 | 52 | 0.3640 | 58 |

Settled = swing within 2% of its final value.

Cells per replica: swing within 10% and PM >= 45 deg up to 1000 (schematic) / 1000 (extracted) x1 cells (largest tested 1000).

Pin capacitance (extracted replica alone, loop open, pin forced at its operating point, Im(Y)/2 pi f at 10 MHz; Liberty corner temperatures):

| corner | T (C) | RFN (fF) | RFP (fF) |
|---|---|---|---|
| tt | 27 | 44.6 | 690.8 |
| ss | 125 | 44.0 | 661.1 |
| ff | -40 | 46.6 | 720.0 |

Liberty: pins only (RFN input, RFP output, VDD/VSS pg pins), no timing; cell_leakage_power is the extracted own current x VDD at the corner.
