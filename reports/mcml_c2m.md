# mcml_c2m: CMOS-to-MCML converter (kit models)

Chain: CMOS square wave 500 MHz -> c2m -> MCML buffer x1 -> m2c -> kit sg13g2_inv_1 + 2 fF; RFN/RFP from the replica bias.

| corner | VDD | high (V) | low (V) | swing (V) | peak / trough (V) | delay rise (ps) | delay fall (ps) | I (uA) |
|---|---|---|---|---|---|---|---|---|
| ss | 1.08 | 1.080 | 0.733 | 0.346 | 1.151 / 0.686 | 152.2 | 164.6 | 46.7 |
| tt | 1.2 | 1.200 | 0.851 | 0.349 | 1.291 / 0.777 | 108.8 | 125.6 | 50.7 |
| ff | 1.32 | 1.320 | 0.962 | 0.358 | 1.440 / 0.838 | 92.7 | 105.2 | 54.2 |

Rows: the extracted layout (kpex 2.5D CC) in the chain; schematic at tt: delay rise 80.7 ps (extracted 108.8 ps).

Size 11.04 x 3.78 um (41.7312 um2).
