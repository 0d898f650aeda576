# mcml_ripple16_x1: 16-bit ripple count/shift column, drive x1

Written from `counters/mcml_ripple16_x1.yaml` by tuned_tally.counter.  Each bit is a `mcml_cbit_x1` (reports/mcml_cbit_x1.md): with S = 0 it counts (Q toggles on each rising CK), with S = 1 it shifts (Q takes SI on each rising SCK).  Bit 0 counts the column's CK (the hit pulse); bit i counts the falling edge of bit i-1 (its CK/CKN are bit i-1's QN/Q), and in shift mode takes bit i-1's Q, so the count leaves at the column's Q, **most significant bit first**, one bit per rising SCK.

**Protocol.**  Change modes with CK low: into shift mode (S rises) while SCK is low, into count mode (S falls) while SCK is high (inside an SCK pulse, which shifts once more).  Bit i's CK is bit i-1's QN, so the bit's own rule (S changes while CK = SCK = 0) cannot hold in a ripple column: after a clear to 0, S falling with SCK low would raise the clock of every bit above a 0 (the schematic column went from 0 to 10 at ss); S falling while SCK is high raises none (counter/model.py).

## Pins

`CK CKN SCK SCKN S SN SI SIN Q QN RFN RFP VDD VSS`: the bit's own names.  Inputs (MCML pairs) enter on Metal4 at the bottom edge, the serial output Q/QN leaves on Metal4 at the top edge beside the last bit, and RFN, RFP, VDD, VSS are Metal3 straps with their pins at the bottom edge (bias from pins: the replica bias is not in the column).

Views: NAME.cdl (from the counter spec), NAME.gds, NAME.lef (CLASS BLOCK), NAME.v (structural, over the library's Verilog models, whose specify blocks carry the bit's delays).  No Liberty: the column is not offered as a timing cell -- its outputs ripple through every bit, which a table of one arc does not describe.

## Arrangement

17 rows of the kit's CoreSite height (16 bits and a dummy bit), 92.16 x 64.26 um (5922.2 um2, 370.1 um2 per bit).  One bit per row, rows stacked N / FS from bit 0 at the bottom, as kit rows are: neighbouring rows share a rail, so the column is one bit wide and grows by one row (3.78 um) per bit, which is what a pixel column's periphery can take; the bit is longer (83.52 um) than a row of other cells, so one per row keeps the column as narrow as the bit.  Each row is tap | channel fill | bit | channel fill; the fills carry the row's RFN/RFP tracks through and leave Metal3/Metal4 free for the straps and the lines between rows.

**Every bit sees the same load** (specification, section 8.2): each bit's Q/QN drives exactly one next bit's CK/CKN and SI/SIN; the last bit drives the dummy bit (its own outputs drive nothing) and the output pin's short stub.

Bias: every row's RFN and RFP run on the cells' own Metal2 tracks, one piece from the left edge to the right edge (the cells abut); Metal3 straps over the tap and the left channel (x VSS 0.72, VDD 1.92, RFN 3.12, RFP 4.32 um) join every row's tracks (Via2) and rails (Via1 + Metal2 + Via2) to the pins.

Routing: Metal5 along the rows, Metal4 up the channels and wherever the bits leave Metal4 free; a via stack reaches each bit pin (counter/access.py, counter/route.py).  Wire per net (Metal4 + Metal5, um): CK 16.73, CKN 14.74, Q 118.49, Q0 113.33, Q1 116.15, Q10 113.33, Q11 116.16, Q12 113.33, Q13 116.16, Q14 117.03, Q2 113.33, Q3 116.16, Q4 113.33, Q5 116.16, Q6 113.33, Q7 116.16, Q8 113.33, Q9 116.16, QN 124.25, QN0 122.77, QN1 120.11, QN10 122.77, QN11 120.11, QN12 122.77, QN13 120.11, QN14 122.77, QN2 122.77, QN3 120.11, QN4 122.77, QN5 120.11, QN6 122.77, QN7 120.11, QN8 122.77, QN9 120.11, S 167.72, SCK 434.69, SCKN 394.3, SI 22.69, SIN 22.5, SN 88.56.

## Sign-off

- DRC clean; LVS PASS (LVS match: 4 circuit(s) match); bias tracks whole; sign-off PASS

## Extracted simulation

Not run for this column (layout, DRC and LVS only).
