# Kit XOR: no cell equal to a kit cell

Each cell, flattened, against each of the 84 cells of the kit's sg13g2_stdcell GDS ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds), flattened, in all 8 orientations (R0, R90, R180, R270, M0, M45, M90, M135; M0 = mirror about x, M90 = mirror about y): XOR of Activ 1/0, GatPoly 5/0, Metal1 8/0, each layer merged separately, lower-left corners of the bounding box of those three layers aligned, area summed over the layers. A cell equal to a kit cell would show 0.

No cell equals a kit cell: every smallest XOR area is above 0.

| cell | smallest XOR area (um2) | kit cell | orientation |
|---|---:|---|---|
| mcml_and2_x1 | 76.8513 | sg13g2_inv_16 | M90 |
| mcml_and2_x2 | 133.8691 | sg13g2_inv_16 | R0 |
| mcml_and2_x4 | 260.6610 | sg13g2_buf_16 | M90 |
| mcml_buf_x1 | 18.9073 | sg13g2_and4_1 | R180 |
| mcml_buf_x2 | 31.5387 | sg13g2_buf_8 | M0 |
| mcml_buf_x4 | 60.1058 | sg13g2_dfrbp_2 | R180 |
| mcml_c2m | 35.0104 | sg13g2_dlhq_1 | R0 |
| mcml_cbit_x1 | 275.7030 | sg13g2_fill_8 | R0 |
| mcml_dff_x1 | 134.4664 | sg13g2_inv_16 | M90 |
| mcml_dff_x2 | 228.0269 | sg13g2_buf_16 | R0 |
| mcml_dff_x4 | 428.5953 | sg13g2_buf_16 | M90 |
| mcml_dlat_x1 | 159.7253 | sg13g2_inv_16 | M90 |
| mcml_dlat_x2 | 292.5540 | sg13g2_buf_16 | M90 |
| mcml_dlat_x4 | 569.5722 | sg13g2_buf_16 | M90 |
| mcml_fill1 | 0.3840 | sg13g2_fill_1 | R0 |
| mcml_fill2 | 2.4599 | sg13g2_fill_2 | R0 |
| mcml_fill4 | 3.4794 | sg13g2_antennanp | R180 |
| mcml_fill8 | 8.5357 | sg13g2_a21o_2 | R180 |
| mcml_m2c | 45.3360 | sg13g2_nand3_1 | R180 |
| mcml_maj3_x1 | 223.9802 | sg13g2_fill_8 | R0 |
| mcml_maj3_x2 | 392.8243 | sg13g2_inv_4 | M90 |
| mcml_maj3_x4 | 735.7028 | sg13g2_inv_16 | R0 |
| mcml_replica | 356.9141 | sg13g2_fill_8 | R180 |
| mcml_tap | 2.3395 | sg13g2_fill_2 | R180 |
| mcml_tie | 18.9997 | sg13g2_and4_1 | R180 |
| mcml_xor2_x1 | 131.8632 | sg13g2_sdfbbp_1 | R0 |
| mcml_xor2_x2 | 238.2053 | sg13g2_inv_16 | R0 |
| mcml_xor2_x4 | 463.0094 | sg13g2_sdfbbp_1 | R0 |
| mcml_xor3_x1 | 195.0070 | sg13g2_sdfrbp_1 | R0 |
| mcml_xor3_x2 | 352.4476 | sg13g2_fill_8 | R0 |
| mcml_xor3_x4 | 668.0670 | sg13g2_fill_8 | R0 |
