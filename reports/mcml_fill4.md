# mcml_fill4

Function: **fill**. Size 1.92 x 3.78 um (4 sites of 0.48 um), area 7.26 um2.

Rails (Metal1 0.44 um), edge taps, NWell, pSD and the RFN/RFP Metal2 tracks run edge to edge, so a row stays continuous.

Antenna diodes on the bias tracks (reverse biased; the kit LVS also needs a device to sign a cell off):

| device | net | w x l um |
|---|---|---|
| dantenna | RFN | 1.710 x 0.950 |
| dpantenna | RFP | 1.710 x 0.800 |
