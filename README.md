# tuned-tally

MOS current-mode logic (MCML) cells and column counters for IHP SG13G2
(1.2 V, `sg13_lv` devices only), generated in Python from YAML specs: CDL
from the spec, layout through PDKMaster + c4m-flexcell on one canvas, LEF
(CLASS BLOCK), Liberty (tt/ss/ff), Verilog with specify blocks, and a
datasheet from ngspice on the kpex-extracted layout; counters in
`counters/` tiled from those cells, signed off and simulated whole.

**Why MCML, measured** (`reports/counter-vs-kit.md`: the extracted 4-bit
column beside a 4-bit counter of kit cells, sg13g2_sdfrbp_1 + sg13g2_mux2_1,
same stimulus, tt, hits at 100 MHz): supply-current AC rms 1.75 against
45.3 uA (x 0.039), peak-to-peak 18.2 against 384 uA (x 0.047), and on-chip
supply bounce behind a 2 nH / 10 pF package 0.85 against 19.9 mV
(x 0.043); the kit counter's mean current follows the hit rate (x 4.99 from
100 to 500 MHz), the column's does not (x 0.999).  The price: the column
draws 751 uA all the time, 9.0 pJ per count against 0.16 pJ at 100 MHz,
and 902 uW against 0.17 uW at a pixel's 1 Mcps.  Under 20 mV rms of supply
noise its MSB edges move 98 ps rms at 500 MHz (kit 7.8 ps) while RFP is
held against ground, 11 ps with RFP decoupled to the column's VDD: decouple
RFP to VDD.

## Set-up (fresh machine with the EDA tools and `$PDK_ROOT`)

    make -j$(nproc)          # venvs, every cell in cells/ and every column in counters/: views, kit DRC + LVS, datasheets and reports (and the column beside a kit counter); writes library/ and reports/
    make -j$(nproc) test     # the same build into build/, then the tests (they compare library/ and reports/ with it)

`.ci/run` is what CI runs on a clean clone: it installs the Debian packages
the project calls (`apt-get update` first; an EDA tool from Debian only
where the machine has none), checks every outside tool (`tools/check-tools`:
ngspice, klayout, sta, openroad, iverilog, vvp, `$PDK_ROOT/ihp-sg13g2`,
`$FLOW_HOME`, `$PYTHON_EXE`; the first one missing ends the run with one
line naming it), runs `make -j$(nproc) test`, and prints the list of unmet
figures and its wall time at the end, whatever the outcome.  It needs
nothing from `$HOME`: `tools/find-python` finds Python 3.11 and 3.12 on
PATH, under `$PYENV_ROOT` or under the pyenv root of the user's home as the
password database gives it, and never downloads an interpreter.

`make` creates `.venv` (Python 3.11: PDKMaster 0.12.1, c4m-flexcell 0.4.7,
c4m-pdk-ihpsg13g2 0.1.3) and `.venv-kpex` (Python 3.12: klayout-pex 0.6.12),
every package pinned at what it resolved to in `requirements/venv.txt` and
`requirements/kpex.txt`.  Build output goes to `build/` (git-ignored); `make`
(not `make test`) copies datasheets and sign-off records to `reports/` and
LEF/Liberty/Verilog to `library/`.

**Unmet figures.**  The one list of unmet figures that CI prints has two
halves.  `unmet.yaml` holds the measured shortfalls: a row each with cell or
counter, figure, target (sense, number, unit), measured (number, unit), its
repeatability (how far a new measurement of the same design may move, and
why) and why it is not met.  `catalogue.yaml` names the first release as the
specification does (sections 7-14: every cell and drive, the columns, the
proofs against the kit, the damaged copies, the checks on every landing, the
block, the next release, the pixel family), each entry with how the project
knows it is built (a cell spec, a counter spec, a report holding a named
figure, a test); every entry not built is a row of the list, named with
why under `not_built` in `unmet.yaml` (a test holds that list equal to what
the catalogue finds unbuilt).  A test of a
figure passes an unmet one only through `tuned_tally.unmet.gate(subject,
figure, measured, sense, limit, unit)`: a met figure still listed fails, an
unmet one not listed fails, and a listed one measured worse than its row by
more than the row's repeatability fails (the list only improves); a full test
run fails on a row no test gates.  Nothing is skipped or xfailed (a test
scans the sources, and a session that skipped anything fails).  `make release
VERSION=V` writes `build/release/tuned-tally-V/` and is refused while the
list holds a row.

**Committed views.**  `tests/test_ci.py` compares every file under
`library/` and `reports/` with what the build regenerated, byte for byte
(`python -m tuned_tally.release check build/lib CELL...` does the same from
the shell); a changed, missing or stale file fails.

## Commands

    .venv/bin/tuned-tally cell cells/mcml_buf_x1.yaml --out DIR   # NAME.cdl .gds .lef .lib (+_ss/_ff) .v .md .json
    .venv/bin/tuned-tally verify --gds G --cdl C --cell NAME       # kit DRC (no density) + kit LVS (deep)

    .venv/bin/tuned-tally drc --lib build/lib --out drc.json NAME...  # kit DRC of many built cells in ONE run
    .venv/bin/tuned-tally counter counters/mcml_ripple4_x1.yaml --out DIR --lib build/lib  # a column counter (--no-char: views and sign-off only)
    .venv/bin/python -m tuned_tally.verify.lef_gds --gds G --lef L --cdl C --cell NAME  # every LEF pin on its net's metal, every CDL port a pin

`verify` exits 0 only when DRC has no violation and LVS says PASS, and
otherwise prints the rule names with their counts.  `lef_gds` holds each LEF
to its GDS with KLayout's own net extraction (not the LEF writer's): the
tests run it on every cell and column, and a pin widened one grid step past
its shape fails it (specification, section 10.4).  `make` signs every cell
off with `drc` (one run of the kit deck over all cells, 20 um apart, each
marker charged to the cell that holds it: the runner's ~20 s start-up was
most of a per-cell run) and `verify --drc-json build/lib/drc.json` (that
verdict beside the cell's own kit LVS), and checks every cell against every
cell as the kit's abutment QA arranges its library (below).  The tests check
their own abutment rows the same way, in one run.  Bad input (malformed
spec, impossible size, missing tool or `PDK_ROOT`) ends with one line naming
the file and field, exit 2, and nothing half-written.

## The canvas

All numbers live in `tuned_tally/canvas/canvas.py`.  Eight are choices; the
rest are derived there from the SG13G2 rule values PDKMaster carries.

| what | value | why |
|---|---|---|
| cell height | 3.78 um | the kit's CoreSite row: MCML cells share rows with kit cells |
| width | multiple of 0.48 um | the kit's CoreSite width |
| VDD / VSS rails | Metal1 0.44 um, centred on top / bottom edge | identical to kit cells, so rails join on abutment and across flipped rows |
| taps | Activ 0.30 um centred on each edge under its rail, full width | a substrate and an NWell tap in every cell; abutted taps merge as the kit's do |
| NMOS band | Activ 0.48 .. 1.43 um (widest finger 0.95) | 0.48 = tap pSD + gate-to-pSD space; the split of what is left between N and P |
| PMOS band | Activ 2.35 .. 3.15 um (widest finger 0.80) | 3.15 = ntap - pSD space - gate pSD enclosure; 0.8 um loads hold 0.35 V at ss |
| NWell edge | 1.75 um | the kit's edge, inside the 1.74..2.04 window the Activ rules allow |
| RFN track | Metal2 0.20 um at y = 1.65, edge to edge | on the NMOS gate pad row: the tail pads drop a Via1 straight onto it |
| RFP track | Metal2 0.20 um at y = 2.13, edge to edge | on the PMOS gate pad row; pitch 0.48 um from RFN (pad + poly space) |
| pin tracks | x on a 0.24 um grid (half a site); A and AN: Metal1 columns 0.21 wide, free of devices from rail space to rail space (0.44 .. 3.34); Z, ZN: the straight NMOS-to-PMOS output columns | cells sit on site edges, so every pin lands on the same set of row tracks, reachable by a Via1 away from the two bias tracks |
| straps | T on Metal2 at 0.955 (inside the NMOS band); ZN at 2.54, Z at 2.95 (inside the PMOS band) | keep Metal2 out of the pad rows |

## Layout

`tuned_tally/layout/frame.py` subclasses c4m-flexcell's
`ActiveColumnsCellFrame` (rails, taps, wells, bias tracks), and each cell
family (`layout/buffer.py`) places MOSFETs with PDKMaster's
`CircuitLayouter`.  klayout.db only adds the prBoundary (189/0).  Drives x2
and x4 multiply the fingers of tail, pair and load (same swing).

## Extraction

kpex 2.5D (CC mode) on every characterized cell.  kpex numbers internal nets,
orders devices and ports and names drain/source differently from run to run
(same capacitor values); ngspice follows the text, so figures moved by up to
3 % between builds of one GDS.  `verify/extract.py` writes the netlist in one
canonical order (internal nets named by a Weisfeiler-Lehman label over the
device graph): two builds of one layout now give identical datasheets.

## Sizing (buffer, x1; figures from `reports/`)

The thesis's 0.18 um numbers were only the start.  At 1.2 V with `sg13_lv`:

- 40 uA per x1 tail, 0.35 V swing: the load is 8.75 kOhm.  A 0.80/0.13
  PMOS load needs RFP = 0.20 V at ss and 0.54 V at ff (extracted, ideal
  replica in the bench): RFP must come from a replica bias, never a constant.
- Pair 1.68/0.13 (two 0.84 um fingers per side): with one 0.84 um finger the
  schematic DC gain was 1.10 at tt and 1.04 at ss, too little to restore
  levels along a chain; two fingers give 1.31 (tt) and 1.24 (ss) extracted.
- Tail 1.68/0.5 (two fingers): at ss (1.08 V, 125 C) VDD - swing - Vds(pair)
  - Vdsat(tail) leaves the tail 63 mV above Vdsat (extracted).
- Drives x2 and x4 multiply every finger, so swing and gain stay put and the
  current scales 2x / 4x (measured 78.4 / 156.8 uA against 39.2 uA).

`reports/library.md` has one row per cell; `reports/NAME.md` is each datasheet.

## Logic cells (and2, xor2, xor3, maj3, dlat, dff at x1/x2/x4)

`tuned_tally/netlist/logic.py` holds each cell's function as a truth table
(or, for the latch and flip-flop, next-state functions that read their own
outputs) and derives its current-steering network by search: a stage is one
tail under a decision tree of at most two differential pairs (a BDD of
depth two).  A three-input function that no depth-2 tree computes is split
into inner two-input stages and an outer stage over their outputs.  An
inner output arrives a stage late, so the search puts it on the outer
stage's upper level and a cell input at its root: xor3 is X = A xor B,
Z = C ? ~X : X (one inner stage); maj3 has no such tree with one inner
stage and takes two over the same inputs, X = A nor B and Y = A nand B,
Z = C ? ~X : ~Y.  (The earlier maj3, X = A xor B at the outer root,
Z = X ? C : A, measured 236 ps spread extracted at tt against 88 ps now.)
The latch puts its clock pair at the bottom (CK steers into the data pair or
the cross-coupled pair); the flip-flop is a master (transparent at CK = 0)
and a slave (CK = 1).  The CDL is walked from the trees
(`netlist/cdl.py::steering_devices`).

Pins: every signal is a pair X / XN (A AN B BN C CN, D DN CK CKN); outputs
Z ZN or Q QN; then RFN RFP VDD VSS, the same names in CDL, LEF, Liberty and
Verilog.

The lower level's inputs have the same common mode as the upper level's
(no level shift: the notes measured a source follower collapsing the tail
at ss): both gate levels sit between VDD - swing and VDD.  The bottom pair's
on device then runs as a switch in triode (small Vds) and the tail keeps
the buffer's Vds.  Each datasheet states the slow-corner headroom
(VDD - swing - Vds of each level - Vdsat of the tail) from the operating
point of the extracted cell.

Layout (`layout/logic.py`): one NMOS row of *strips* (the fingers of one
tree device, drains on both ends) and PMOS loads over the first strip that
drains into each output.  A strip's gate bar runs along the NMOS pad row to a
*riser*, a device-free Metal1 column that is also the pin for cell inputs;
output drains run straight from NMOS to PMOS.  The remaining nets (tail
node, the node between the levels, nets joining several columns) run on
Metal3 tracks in two routing zones of the canvas, below RFN (y 0.25, 0.66,
1.07) and above RFP (2.585, 2.995, 3.405), each column reaching its track
by a vertical Metal2 stub (Via1 below, Via2 above).  Tracks are assigned
left-edge style.  Of the floor plans (stage order, level-2 strips grouped
or on both sides of the first level, each stage mirrored or not) the one
with the shortest wires between stages that routes is built: an inner
output drives the next stage's gates, and its wire is on the cell's slow
path (xor3 x1: X/XN 50/41 um of Metal3 in the first plan that routed,
spread 180 ps extracted at tt; 14/17 um and 94 ps in the shortest).  Where
no plan routes on those six tracks, two middle tracks over the bias
tracks open (`canvas.tracks_mid`, y 1.48 and 1.89): no Metal2 stub gets
past RFN/RFP, so a net there climbs from its zone's nearest track (the
slot, 1.07 or 2.585) by a one-track-wide Metal3 jog at each terminal, and
a depth-first search assigns every track (middle ones first to long nets
of few terminals, the cell inputs).  maj3 needs them: at x1 its outer
stage sits between the two inner ones (X, Y short) and the inputs cross
it, eight nets over one column; at x2/x4 (twice and four times the
terminals, so more jogs) that plan does not route and the inner stages sit
side by side (X/XN/Y/YN 58 um of Metal3 at x1; spread x2 87 ps, x4 82 ps
at tt).  The flip-flop's two latches share their CKN riser;
its master output takes its shortest plan too (first level split around
the master's tail).  Internal stage
outputs (X, Y, M; the counter bit's K, DM, M) carry a text label: the kit LVS resolves the symmetric nets
of the xor trees by name (without it xor3 came out "NoMatch" though the
extracted netlist was right); the LEF does not make them pins.

Where the middle tracks do not route either, a third resource opens:
horizontal Metal4 tracks over the six zone tracks (`canvas.tracks_m4`, same
y; Metal4 and Via3 have Metal3's and Via2's rules in SG13G2, so the 0.41 um
pitch holds).  A net there takes the column's usual stub and Via2 onto a
Metal3 pad at the track's y, 0.72 um long (Metal3's minimum area: the pad
joins no other Metal3), and a Via3 on the pad up to the Metal4 track, so it
holds the Metal3 track under it only at its terminals, as a jog holds its
slot.  None over the middle tracks (a terminal there would need the slot
pad and a jog as well; the zones' six are enough).  The phases stay in that
order, zones (left edge), middle, Metal4 (depth-first search that takes the
net with the fewest tracks left next): no cell that routed before reaches
Metal4, and every earlier cell's GDS and LEF are unchanged.  A plan with
more nets over one x than a phase has tracks is skipped in it, and the
search lists each plan's options and the pairs that exclude each other
once (the same choices in the same order): maj3 x2/x4 layout 53/55 s ->
5 s.  The Metal4 tracks and Via3 cuts go to the LEF's OBS.

The counter bit (`cbit`: K = S ? SCK : CK, DM = S ? SI : ~Q, master M and
slave Q clocked by K) has eight nets over one x in its best floor plans and
more in the rest (6144 plans: 4! orders x 4^4 forms), so neither the zones
nor the middle tracks route it; the Metal4 phase routes its plan with the
shortest wires between stages (DM mux, master, slave, K mux; 149 um between
stages, K/KN 42/44 um), SN, Q and MN on Metal4.  x1: 83.52 x 3.78 um
(315.7 um2), layout 15-20 s, kit DRC clean and LVS match.

Sizes: tail the buffer's 1.68/0.50 um (one shared RFN from the replica
gives every stage 40 uA), loads the buffer's 2 x 0.40 um, bottom pair the
buffer's 1.68 um, upper pairs 3.36 um (`upper_pair`): the upper pair's Vgs
sets the node between the levels, so it stays wide for the tail's headroom
at ss; the bottom pair stays small because its drain is that node.

**The node between the levels.**  While its branch is off, the node under
an upper pair floats up towards VDD - Vth on leakage (and2 x1 schematic tt:
0.84 V off, 0.58 V on); when the bottom input turns the branch on, the tail
current first pulls that charge out, before any reaches an output.  So the
bottom input's rising edge was the slow transition (and2 x1 extracted tt
before: A 01->11 and AB 00->11 up to 128 ps against 45 ps for 11->00;
xor2's A arcs 150 ps against B's 52 ps), and an off node kept a memory of
earlier transitions for nanoseconds.  Two devices per node fix it
(`netlist/cdl.py::steering_devices`, spec `node_cap`, `node_bleed`):

- a node capacitor: an NMOS with drain = source = the node, gate the
  complement of the bottom input that turns the node on (3.80/1.00 um in
  and2/xor2/dlat).  The complement falls exactly when the node must fall
  and supplies the charge from the input's own edge.  Its cost is input
  capacitance on the bottom pins, in Liberty (and2 x1 AN vs A).
- a bleed: an NMOS on RFN from the node to VSS (0.30/4.00 um, about 2 uA;
  the latch 0.30/8.00) gives the off node a defined level.  xor2 x1
  schematic tt: 00->10 68 ps and the rest 42..50 ps with the capacitor
  alone, 41..48 ps with a 1 uA bleed as well.

In the layout each is one more strip: the capacitor's gate lands on a riser
of its input, its columns on the node's Metal3 track; the bleed is drawn as
a tail (gate bar and pads to the RFN track).  The bench's topology ignores
devices with drain = source and RFN devices of a small fraction of the
tail's W/L, so the headroom walk and the RFN diode copy are the tail's.

In the multi-stage cells the capacitor and bleed sit on the inner stage
only (`node_cap.stages`): the outer stage's root (C) is the one-stage path,
and speeding it would widen the spread.  The flip-flop has neither: both
latches switch on one clock edge and every CK->Q goes through the same
slave path; it keeps the earlier 3.36 um pairs (spread x1 tt 15 ps).

The dff transition bench changed D, in half of its cycles, half a half
period before the capturing edge: on the extracted x4 that is 40 ps
outside its setup time (130 ps), and CK->Q there measured the setup
push-out (+50 ps), not the flip-flop.  D now changes a quarter half period
after CK falls (`logic_bench.D_AFTER_FALL`).

Every cell's spec states `delay_spread_bound_ps` (tt, ss), set before any
run from what the cell is for; the test compares the measured spread of
delays over every input transition with it.  Bounds unchanged; all 18
cells within them at tt and ss (extracted, spread tt/ss in ps, x1; bound
35/50 for one stage, 30/45 dff, 100/140 three inputs): and2 19/31, xor2
12/12, dlat 26/30, dff 13/14, xor3 74/76, maj3 88/103.  The three-input
cells took three changes: xor3's floor plan with the shortest X/XN (spread
x1 tt 180 -> 94 ps), maj3 with both inner outputs on top (236 -> 106 ps,
with the middle tracks to route it), and the 3.80 um node capacitor of
and2/xor2 on their inner stages (xor3 94 -> 74, maj3 106 -> 88 ps).  The
slowest transitions are now the two-stage ones (A or B through X/Y) and
the fastest C alone at the outer root: the spread is about one stage.
`reports/logic.md` has one row per cell.

## The counter bit (mcml_cbit_x1)

A flip-flop with a count/shift mux: with S = 0, Q toggles on every rising
CK; with S = 1, Q takes SI on every rising SCK (pins `CK CKN SCK SCKN S SN
SI SIN Q QN RFN RFP VDD VSS`).  Two 2:1 muxes sit in front of the dff's two
latches, each a steering stage of its own with S at the bottom level: the
clock mux K = S ? SCK : CK and the data mux DM = S ? SI : ~Q (~Q is Q's pair
taken crossed).  Under the two-level rule a select under the latches' clock
and data pairs would be a third level, so the cell has four tails (160 uA
nominal, 156 uA extracted at tt) against the dff's two.  Protocol: S changes
only while CK = SCK = 0 (the clock mux would otherwise cut or make an edge
of K).  The datasheet (`reports/mcml_cbit_x1.md`) gives count-mode CK->Q,
shift-mode SCK->Q, setup/hold of SI and S, the count-mode toggle rate and
the spread over 49 (state, input) steps (shift over a de Bruijn SI history,
the unselected clock toggling, SI toggling while counting, mode switches);
the Liberty is an ff clocked on `(S & SCK) | (!S & CK)` with the CK arcs
`when !S` and the SCK arcs `when S`.

Extracted at tt/ss: CK->Q 481/500 ps (rise, tt/ss), SCK->Q 456/473 ps,
toggle 0.56/0.55 GHz, swing 319/305 mV, headroom margin at ss 58 mV.  The
spread, 68/75 ps, is over the 30/45 ps the spec states (the dff's) and is a
row of `unmet.yaml`: K is an MCML net driving both latches' bottom pairs
over 42 um of wire, and its falling side settles slowly (1.3 ns after an
edge it is 40 mV short of its level), so a capture one period after the last
edge is 30-40 ps faster than one after an idle step (schematic: 17 ps).
Measured, not adopted yet: the K stage at twice its fingers takes the
spread to 42/45 ps and CK->Q to 404 ps (+40 uA); with Q/QN and M/MN also
routed in one zone, 35/38 ps and 0.76 GHz.

## Column counters (counters/)

A counter spec (`counters/NAME.yaml`: `bits` 4..16, `kind` ripple,
`mode` count_shift, `drive` x1, `bias` pins, `delay_spread_bound_ps`
per corner; tuned-tally specification, section 4.2) becomes a column of
counter bits (`tuned_tally/counter/`).  Bad specs (bits 3 or 17, an
unknown kind, mode or field, a missing field, `sync` or `bias: replica`,
which need cells not built yet, malformed YAML) end with one line naming
the file and field, exit 2, nothing written (`tests/cases/counters/`).

- **Plan** (`counter/plan.py`): the netlist from the spec alone.  Bit 0
  counts CK; bit i counts bit i-1's falling edge (CK/CKN = QN/Q of bit i-1)
  and in shift mode takes its Q, so the count leaves at Q, MSB first.  A
  dummy bit loads the last bit like any next bit (section 8.2).  The CDL
  (`counter/cdl.py`) is this plan with each cell's subckt from its own cell
  spec: LVS compares the layout with a schematic the layout never shaped.
- **Tiling**: one bit per kit row, rows N / FS from bit 0 at the bottom
  (neighbours share a rail), the dummy on top; a row is tap | 8-site fill
  | bit | 8-site fill.  The 4-bit column is 92.16 x 18.90 um, the 16-bit
  92.16 x 64.26 um.
- **Bias**: every row's RFN/RFP are the cells' own Metal2 tracks, one
  piece edge to edge; four Metal3 straps over the tap and left fill join
  every row's tracks (Via2) and rails (Via1 + Metal2 + Via2) to the pins
  at the bottom edge.
- **Routing** (`counter/access.py`, `counter/route.py`): a bit pin is a
  Metal1 riser among the cell's own Metal2..Metal4; a via stack reaches it
  from Metal5 where every pad keeps the rule space from the cell's other
  nets (searched at the riser's x on every track of the row).  A grid
  router on Metal5 (across) and Metal4 (up, wherever the cells leave it
  free: the channels and the bit's middle band) connects the nets, fewest
  ways in first, a net that would cut another's last way in ripped up and
  routed again.  Spacing is kept by the grid (a point shuts its
  neighbourhood to other nets).  Nets cross from row to row only in the
  channels: over the bit, the counter bit's own Metal4 leaves the rail
  under VDD free but not the one under VSS, so every other bit's outputs
  would take a 45 um detour (extracted CK->Q 591/682/618/666 ps for bits
  0..3); through the channels every bit's Q/QN carry 113..124 um.  4-bit:
  2 s; 16-bit: 6 s.
- **Sign-off** (`counter/signoff.py`): kit DRC (no density), kit LVS
  against the CDL, and a continuity check: every row's RFN and RFP is one
  piece of Metal2 from the left edge to the right edge.
- **Simulation** (`counter/bench.py`): kpex of the whole column, ngspice
  at tt and ss: clear, count 2^bits + 3 hits (every value, the wrap),
  shift the count out, then hits in shift mode (ignored), every state
  against a reference model; per-bit CK->Q and their spread against the
  spec's bound.  The 4-bit column is simulated; the 16-bit is laid out and
  signed off (its simulation is a row of the unmet list: `catalogue.yaml`).
- **Damaged copies** (`counter/damage.py`, sections 10.2, 10.3), built by
  script beside each simulated column: the bit with S and SN exchanged
  (its LVS and the column's fail; extracted, the column counts with S = 1
  and shifts with S = 0), and the RFP track cut in one row's bit (the
  continuity check names that row, LVS fails, DRC is clean).
- Views: NAME.cdl, .gds, .lef (CLASS BLOCK; OBS the outline less a rule
  space round the pins), .v (structural, over the library's Verilog
  models), the report `reports/NAME.md` and `reports/NAME.signoff.txt`.

## The column beside a kit counter (reports/counter-vs-kit.md)

`counter/kit.py` writes a 4-bit count/shift counter of kit cells by
reference (sg13g2_sdfrbp_1 clocked through sg13g2_mux2_1 per bit, a dummy
bit on the last; their SPICE from `$PDK_ROOT` at run time, nothing of the
kit copied) with the column's function and protocol.  `counter/supply.py`
runs both on the same event sequence and slot timing (2 ns slots; hits at
100 MHz, one MSB period, and at 500 MHz, two) under three supplies: ideal,
VDD carrying 20 mV rms noise sampled every 100 ps (trnoise's waveform
written as a PWL from seeds 1 and 2: ngspice 45's trnoise cannot be
seeded), and a bond wire (2 nH, 0.5 Ohm) onto 10 pF on chip.  Every run
must count and shift out correctly; the report gives mean, AC rms,
peak-to-peak and di/dt (10 ps grid) of the supply current, bounce, MSB
edge and period jitter, energy per count and power at 1 Mcps, MCML / kit.
About 11 minutes of ngspice CPU; cached by the netlist, sources and tools.

## Support cells

- `mcml_tap` (2 sites), `mcml_fill2/4/8`: rails, taps and the RFN/RFP tracks
  through; a kit antenna diode on each bias track (RFN n+ in the substrate,
  RFP p+ in the NWell), because the kit LVS purges device-less circuits.
- `mcml_tie`: Z = 1 (VDD), ZN = 0 (VDD - swing): the buffer with A on VDD and
  AN on VSS.
- `mcml_c2m`, `mcml_m2c`: CMOS-to-MCML and MCML-to-CMOS converters in the
  same rows as kit cells (datasheets in `reports/`).
- `mcml_replica`: replica bias generating RFP (and RFN from its reference
  current), laid out and signed off like every cell; its datasheet
  (`reports/mcml_replica.md`) gives the buffer x1 swing it holds at
  ss/tt/ff x -40/27/125 C, loop phase margin, start-up and its own current,
  all on the extracted layout.

## Every cell against every cell (reports/abutment.md)

`make` places every cell spec in `cells/` and two kit cells (`sg13g2_inv_1`,
`sg13g2_dfrbp_1`, read by reference from `$PDK_ROOT`) against each other as the
kit's own QA does (`libs.qa/stdcells/check_abutment.py`): for each cell T and
neighbour N, N | T | N in a row and R180(N) | MX(T) | R180(N) in the row above
sharing VDD, and runs the kit DRC (no density) over it; each marker is charged
to its pair, and any marker fails the build.  Cell outlines are on prBoundary
189/4, where the kit's cells draw theirs and its QA reads a cell's width; LEF
SIZE is that box.

What was wrong: a one-site fill (`mcml_fill1`) grows its VSS edge tap's pSD to
0.285 um, full width, to reach the pSD minimum area alone; the tap drew the
frame's 0.18 um strip at its sides and its tall substrate-tap pSD 0.195 um in.
Side by side the two left a notch 0.165 um wide between the fill's pSD and the
tap's, under the 0.31 um pSD space (pSD.b): 8 markers, fill1 and tap in both
orders and both rows, and nothing else among 1,089 ordered pairs.  The tap now
draws its edge pSD as high as a one-site fill's across its width
(`layout/support.py`), so the two meet flush.

How it is checked for less: the tile of (N, T) abuts the same sides in the
same orientations as that of (T, N), mirrored, so 561 pairs (T <= N) cover the
1,089.  A kit rule reaches at most 1.80 um across a cell edge (NW.b1, the
longest spacing between layers the cells draw; the latch-up rules measure a
distance to a tie, and every MCML window keeps the frame's edge taps), so each
tile enters as its two edge windows, |x - edge| <= 3.84 um (two reaches,
rounded up to whole sites), flattened and run in the kit's flat mode.  The cut
at a window's side spoils shapes (a contact halved, a wire ended) only within a
reach of the cut, which is more than a reach from the abutting edge: a marker
with no point within a reach of that edge is counted as a cut artefact and
reported, never charged.  Each cell also enters whole under its own mirror
and rotation, for the rows' vertical abutments.  On the same 33 cells before
the fix, the windows found exactly the 8 pSD.b markers the whole arrangement
found.  Sizes and times (one run each on a shared 8-core machine, 2 KLayout
threads a run):

| arrangement | tiles | area checked | kit DRC wall time |
|---|---|---|---|
| the kit's, whole cells, one run (deep mode) | 1,089 | 1.49 mm2 | 57 min (main deck 13, maximal deck 44) |
| edge windows, 3 runs side by side (flat mode) | 561 | 0.095 mm2 | 3.6 min (7.8 min CPU) |

A copy of `mcml_buf_x1` whose input GatPoly (half a Gat.b space from its left
edge, so two buffers left to left stand exactly 0.18 um apart) reaches 5 nm
nearer that edge fails the arrangement with Gat.b charged to the copy beside
the buffer and beside itself, and to no other pair
(`tests/test_abutment.py`).

## In a real block

`tuned_tally/verify/block.py` (run by `tests/test_block_route.py`) chains
x1 -> x2 -> x4 -> x1 buffers and a kit `sg13g2_inv_1` in one CoreSite row,
routes every signal (including RFN/RFP from top pins) with OpenROAD's global
and detailed router, streams the block to GDS and runs kit DRC (density off:
a block this small fails density by construction) and kit LVS on it:
0 router violations, DRC clean, LVS match.  Known limit: OpenROAD's pin
access does not handle our multi-polygon pins on a CLASS BLOCK macro
(DRT-6000), so the router reads run-time copies of the LEFs declared CLASS
CORE; with the LEFs as written (CLASS BLOCK, as the library ships them) the
router leaves 10 spacing violations.
