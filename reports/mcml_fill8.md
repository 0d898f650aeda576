# mcml_fill8

Function: **fill**. Size 3.84 x 3.78 um (8 sites of 0.48 um), area 14.52 um2.

Rails (Metal1 0.44 um), edge taps, NWell, pSD and the RFN/RFP Metal2 tracks run edge to edge, so a row stays continuous.

Antenna diodes on the bias tracks (reverse biased; the kit LVS also needs a device to sign a cell off):

| device | net | w x l um |
|---|---|---|
| dantenna | RFN | 3.630 x 0.950 |
| dpantenna | RFP | 3.630 x 0.800 |
