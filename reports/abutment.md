# Every cell against every cell

Arranged as the kit's abutment QA arranges its own library (`libs.qa/stdcells/check_abutment.py`): for each cell T and each neighbour N, N | T | N in a row and R180(N) | MX(T) | R180(N) in the row above sharing VDD; checked by the kit DRC without density rules (`tuned_tally/verify/abutment.py`).

- Cells: 33 (`mcml_and2_x1`, `mcml_and2_x2`, `mcml_and2_x4`, `mcml_buf_x1`, `mcml_buf_x2`, `mcml_buf_x4`, `mcml_c2m`, `mcml_cbit_x1`, `mcml_dff_x1`, `mcml_dff_x2`, `mcml_dff_x4`, `mcml_dlat_x1`, `mcml_dlat_x2`, `mcml_dlat_x4`, `mcml_fill1`, `mcml_fill2`, `mcml_fill4`, `mcml_fill8`, `mcml_m2c`, `mcml_maj3_x1`, `mcml_maj3_x2`, `mcml_maj3_x4`, `mcml_replica`, `mcml_tap`, `mcml_tie`, `mcml_xor2_x1`, `mcml_xor2_x2`, `mcml_xor2_x4`, `mcml_xor3_x1`, `mcml_xor3_x2`, `mcml_xor3_x4`, `sg13g2_inv_1`, `sg13g2_dfrbp_1`).
- Pairs: 561 (T <= N: the tile of (N, T) abuts the same sides in the same orientations as that of (T, N), mirrored).
- Each pair's tile enters as its two edge windows (|x - edge| <= 3.84 um): 1122 windows. A kit rule reaches 1.80 um across an edge (NW.b1, the longest spacing between layers the cells draw; the latch-up rules measure a distance to a tie, and every MCML window keeps the frame's edge taps); a window is two reaches wide (rounded up to sites), so what its cut spoils (a wire ends, a contact is halved) lies more than a reach from the abutting edge, and a marker with no point within a reach of that edge is counted as a cut artefact, never as an abutment.
- Each cell also enters whole, under its own mirror (MX, shared VDD), again above that (shared VSS), and rotated (R180) at the top: the rows' vertical abutments over the full width.
- Area checked: 94748 um2.

**Markers charged to a pair: 0.**

Cut artefacts (not charged): 35538 (Act.a 2, Act.c 3758, Act.d 8, Cnt.c 232, Cnt.g2 70, CntB.h1 4154, Gat.a 1170, Gat.c 2008, Gat.e 210, M1.a 2120, M1.c1 6, M1.d 528, M2.a 308, M2.c 882, M2.c1 574, M2.d 306, M3.a 18, M3.c 308, M3.c1 384, M3.d 230, NW.c 3576, NW.e 6024, V1.a 882, V1.c 882, V2.a 308, V2.c 308, pSD.a 20, pSD.c 1242, pSD.c1 4016, pSD.i 1004).
