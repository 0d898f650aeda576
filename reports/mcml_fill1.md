# mcml_fill1

Function: **fill**. Size 0.48 x 3.78 um (1 sites of 0.48 um), area 1.81 um2.

Rails (Metal1 0.44 um), edge taps, NWell, pSD and the RFN/RFP Metal2 tracks run edge to edge, so a row stays continuous.

No device: a one-site cell has no room for a contacted Activ. The kit LVS purges a device-less circuit, so the cell is signed off in a row (tuned_tally/verify/support.py, run by `make`): kit DRC of the cell alone, kit LVS of mcml_buf_x1 | mcml_fill1 | mcml_buf_x1 in an N and a flipped (FS) row against the row's CDL, supplies and bias labelled over the left buffer only, so the right buffer reaches RFN/RFP only through this cell's tracks (build/lib/mcml_fill1/verify/verify.json).
