# mcml_fill2

Function: **fill**. Size 0.96 x 3.78 um (2 sites of 0.48 um), area 3.63 um2.

Rails (Metal1 0.44 um), edge taps, NWell, pSD and the RFN/RFP Metal2 tracks run edge to edge, so a row stays continuous.

Antenna diodes on the bias tracks (reverse biased; the kit LVS also needs a device to sign a cell off):

| device | net | w x l um |
|---|---|---|
| dantenna | RFN | 0.750 x 0.950 |
| dpantenna | RFP | 0.750 x 0.800 |
