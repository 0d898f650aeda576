# mcml_ripple4_x1: 4-bit ripple count/shift column, drive x1

Written from `counters/mcml_ripple4_x1.yaml` by tuned_tally.counter.  Each bit is a `mcml_cbit_x1` (reports/mcml_cbit_x1.md): with S = 0 it counts (Q toggles on each rising CK), with S = 1 it shifts (Q takes SI on each rising SCK).  Bit 0 counts the column's CK (the hit pulse); bit i counts the falling edge of bit i-1 (its CK/CKN are bit i-1's QN/Q), and in shift mode takes bit i-1's Q, so the count leaves at the column's Q, **most significant bit first**, one bit per rising SCK.

**Protocol.**  Change modes with CK low: into shift mode (S rises) while SCK is low, into count mode (S falls) while SCK is high (inside an SCK pulse, which shifts once more).  Bit i's CK is bit i-1's QN, so the bit's own rule (S changes while CK = SCK = 0) cannot hold in a ripple column: after a clear to 0, S falling with SCK low would raise the clock of every bit above a 0 (the schematic column went from 0 to 10 at ss); S falling while SCK is high raises none (counter/model.py).

## Pins

`CK CKN SCK SCKN S SN SI SIN Q QN RFN RFP VDD VSS`: the bit's own names.  Inputs (MCML pairs) enter on Metal4 at the bottom edge, the serial output Q/QN leaves on Metal4 at the top edge beside the last bit, and RFN, RFP, VDD, VSS are Metal3 straps with their pins at the bottom edge (bias from pins: the replica bias is not in the column).

Views: NAME.cdl (from the counter spec), NAME.gds, NAME.lef (CLASS BLOCK), NAME.v (structural, over the library's Verilog models, whose specify blocks carry the bit's delays).  No Liberty: the column is not offered as a timing cell -- its outputs ripple through every bit, which a table of one arc does not describe.

## Arrangement

5 rows of the kit's CoreSite height (4 bits and a dummy bit), 92.16 x 18.9 um (1741.82 um2, 435.5 um2 per bit).  One bit per row, rows stacked N / FS from bit 0 at the bottom, as kit rows are: neighbouring rows share a rail, so the column is one bit wide and grows by one row (3.78 um) per bit, which is what a pixel column's periphery can take; the bit is longer (83.52 um) than a row of other cells, so one per row keeps the column as narrow as the bit.  Each row is tap | channel fill | bit | channel fill; the fills carry the row's RFN/RFP tracks through and leave Metal3/Metal4 free for the straps and the lines between rows.

**Every bit sees the same load** (specification, section 8.2): each bit's Q/QN drives exactly one next bit's CK/CKN and SI/SIN; the last bit drives the dummy bit (its own outputs drive nothing) and the output pin's short stub.

Bias: every row's RFN and RFP run on the cells' own Metal2 tracks, one piece from the left edge to the right edge (the cells abut); Metal3 straps over the tap and the left channel (x VSS 0.72, VDD 1.92, RFN 3.12, RFP 4.32 um) join every row's tracks (Via2) and rails (Via1 + Metal2 + Via2) to the pins.

Routing: Metal5 along the rows, Metal4 up the channels and wherever the bits leave Metal4 free; a via stack reaches each bit pin (counter/access.py, counter/route.py).  Wire per net (Metal4 + Metal5, um): CK 16.73, CKN 14.74, Q 118.49, Q0 113.33, Q1 116.15, Q2 117.03, QN 124.25, QN0 122.77, QN1 120.11, QN2 122.77, S 50.36, SCK 126.05, SCKN 114.46, SI 22.69, SIN 22.5, SN 25.92.

## Sign-off

- DRC clean; LVS PASS (LVS match: 4 circuit(s) match); bias tracks whole; sign-off PASS

## Extracted simulation (kpex 2.5D CC of the whole column, ngspice)

The standard sequence: clear (S = 1 and S = 0, SI = 0, SCK pulses), count 19 hits with S = 0 (every value 0..15, the wrap, three more), shift the count out with S = 1 (4 SCK pulses), then CK pulses with S = 1, which a good column ignores.  RFP from an ideal replica loop, RFN from a diode copy of the tail (the cell benches' bias).

### tt (1.2 V, 27 C)

Clock period 7 ns (3 x 4 bits x 0.55 ns, rounded up to 0.5 ns); CK through one mcml_buf_x1; delays between differential crossings.

| bit | CK->Q rise mean / min / max (ps) | CK->Q fall mean / min / max (ps) | mean (ps) | SCK->Q mean (ps) |
|---|---|---|---|---|
| 0 | 630 / 628 / 634 | 654 / 653 / 655 | 642 | 663 |
| 1 | 691 / 690 / 691 | 652 / 652 / 653 | 671 | 645 |
| 2 | 664 / 662 / 665 | 646 / 645 / 646 | 655 | 614 |
| 3 | 709 / 709 / 709 | 673 / 673 / 673 | 691 | 635 |

- spread of the per-bit mean CK->Q: 49 ps (bound 50 ps: within)
- supply current (mean): 751.5 uA
- smallest sampled |Q - QN| from the count on: 287 mV
- every count value reached, wrapped, states as the model: yes
- shifted out at Q (MSB first): 0011 (count 0011: equal)

### ss (1.08 V, 125 C)

Clock period 7 ns (3 x 4 bits x 0.55 ns, rounded up to 0.5 ns); CK through one mcml_buf_x1; delays between differential crossings.

| bit | CK->Q rise mean / min / max (ps) | CK->Q fall mean / min / max (ps) | mean (ps) | SCK->Q mean (ps) |
|---|---|---|---|---|
| 0 | 652 / 651 / 656 | 676 / 675 / 677 | 664 | 686 |
| 1 | 707 / 706 / 707 | 660 / 658 / 661 | 683 | 663 |
| 2 | 674 / 672 / 675 | 653 / 652 / 654 | 663 | 632 |
| 3 | 719 / 719 / 719 | 678 / 678 / 678 | 699 | 654 |

- spread of the per-bit mean CK->Q: 35 ps (bound 60 ps: within)
- supply current (mean): 708.3 uA
- smallest sampled |Q - QN| from the count on: 263 mV
- every count value reached, wrapped, states as the model: yes
- shifted out at Q (MSB first): 0011 (count 0011: equal)

**Count rate** (specification, section 8.4): 19 periodic hits at 500 MHz at ss from a cleared column, then idle periods and the count shifted out: 0011 against 0011 -- every hit counted.

## Damaged copies (specification, sections 10.2 and 10.3)

- **S and SN exchanged inside the bit cell (pins moved onto each other's wire by script).**  The bit's own LVS: FAIL (LVS MISMATCH: deck log: Netlists don't match; lvsdb: mcml_cbit_x1: NoMatch (0 nets, 4 devices, 0 pins differ)).  The column: DRC clean; LVS FAIL (LVS MISMATCH: deck log: Netlists don't match; lvsdb: mcml_cbit_x1: NoMatch (0 nets, 4 devices, 0 pins differ)); bias tracks whole; sign-off FAIL.  Extracted column, standard sequence, CK pulses with S = 0 / with S = 1: tt: holds / counts; ss: holds / counts (a good column counts / holds: this one swaps count and shift).
- **RFP Metal2 track cut in the bit of row 1 only (gap x 54.54..54.96 um in the cell).**  DRC clean; LVS FAIL (LVS MISMATCH: deck log: Netlists don't match; lvsdb: mcml_ripple4_x1: NoMatch (31 nets, 36 devices, 0 pins differ)); bias tracks broken: row 1 RFP covers [(0.0, 59.34), (59.76, 92.16)]; sign-off FAIL.  The continuity check (counter/signoff.py) catches it whatever feeds the bias: every row's RFN and RFP must be one piece of Metal2 from edge to edge.  Fed from one end, as here, LVS fails as well (the cells right of the gap sit on a net of their own); fed from both ends, LVS would still match, so the geometric check is the one that cannot miss a cut.  DRC does not see it (a gap is legal metal).
