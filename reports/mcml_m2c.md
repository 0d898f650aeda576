# mcml_m2c: MCML-to-CMOS converter (kit models)

Chain: CMOS square wave 500 MHz -> c2m -> MCML buffer x1 -> m2c -> kit sg13g2_inv_1 + 2 fF; RFN/RFP from the replica bias.

| corner | VDD | min (V) | max (V) | delay rise (ps) | delay fall (ps) | DCD (ps) | out duty | I (uA) |
|---|---|---|---|---|---|---|---|---|
| ss | 1.08 | -0.033 | 1.121 | 420.5 | 419.8 | -0.7 | 0.505 | 76.8 |
| tt | 1.2 | -0.029 | 1.239 | 329.0 | 317.0 | -12.0 | 0.500 | 83.6 |
| ff | 1.32 | -0.021 | 1.352 | 278.8 | 259.7 | -19.1 | 0.495 | 88.4 |

Rows: the extracted layout (kpex 2.5D CC) in the chain; schematic at tt: delay rise 245.4 ps (extracted 329.0 ps).

Size 13.44 x 3.78 um (50.8032 um2).
