"""The column's report NAME.md: what it is, how it is tiled, its sign-off,
its extracted simulation and its damaged copies."""
from __future__ import annotations

import math
from pathlib import Path

from ..spec.counter_spec import CounterSpec
from . import plan
from .files import write_atomic


def _ps(x) -> str:
    return "-" if x is None or not math.isfinite(x) else f"{x * 1e12:.0f}"


def _verdict(s: dict) -> str:
    drc = "DRC clean" if not s["drc"] else f"DRC {sum(s['drc'].values())} ({', '.join(s['drc'])})"
    lvs = "LVS PASS" if s["lvs_pass"] else "LVS FAIL"
    gaps = s.get("bias_track_gaps") or []
    bias = ("bias tracks whole" if not gaps else
            "bias tracks broken: " + "; ".join(f"row {g['row']} {g['net']} covers {g['covered']}"
                                             for g in gaps))
    return f"{drc}; {lvs} ({s['lvs']}); {bias}; sign-off {'PASS' if s['ok'] else 'FAIL'}"


def report_text(spec: CounterSpec, data: dict) -> str:
    from .bench import report_lines
    g = data["geometry"]
    n = spec.bits
    L = [f"# {spec.name}: {n}-bit {spec.kind} count/shift column, drive x{spec.drive}", "",
         f"Written from `{spec.source or spec.name}` by tuned_tally.counter.  Each bit is a "
         f"`{spec.bit_cell}` (reports/{spec.bit_cell}.md): with S = 0 it counts (Q toggles on "
         "each rising CK), with S = 1 it shifts (Q takes SI on each rising SCK).  Bit 0 "
         "counts the column's CK (the hit pulse); bit i counts the falling edge of bit i-1 "
         "(its CK/CKN are bit i-1's QN/Q), and in shift mode takes bit i-1's Q, so the "
         "count leaves at the column's Q, **most significant bit first**, one bit per "
         "rising SCK.", "",
         "**Protocol.**  Change modes with CK low: into shift mode (S rises) while SCK is "
         "low, into count mode (S falls) while SCK is high (inside an SCK pulse, which "
         "shifts once more).  Bit i's CK is bit i-1's QN, so the bit's own rule (S changes "
         "while CK = SCK = 0) cannot hold in a ripple column: after a clear to 0, S falling "
         "with SCK low would raise the clock of every bit above a 0 (the schematic column "
         "went from 0 to 10 at ss); S falling while SCK is high raises none "
         "(counter/model.py).", "",
         "## Pins", "",
         f"`{' '.join(plan.COLUMN_PINS)}`: the bit's own names.  Inputs (MCML pairs) enter "
         "on Metal4 at the bottom edge, the serial output Q/QN leaves on Metal4 at the top "
         "edge beside the last bit, and RFN, RFP, VDD, VSS are Metal3 straps with their "
         "pins at the bottom edge (bias from pins: the replica bias is not in the column).",
         "",
         "Views: NAME.cdl (from the counter spec), NAME.gds, NAME.lef (CLASS BLOCK), NAME.v "
         "(structural, over the library's Verilog models, whose specify blocks carry the "
         "bit's delays).  No Liberty: the column is not offered as a timing cell -- its "
         "outputs ripple through every bit, which a table of one arc does not describe.",
         "",
         "## Arrangement", "",
         f"{g['rows']} rows of the kit's CoreSite height ({n} bits and a dummy bit), "
         f"{g['width_um']} x {g['height_um']} um ({g['area_um2']} um2, "
         f"{g['area_um2'] / n:.1f} um2 per bit).  One bit per row, rows stacked N / FS from "
         "bit 0 at the bottom, as kit rows are: neighbouring rows share a rail, so the "
         "column is one bit wide and grows by one row (3.78 um) per bit, which is what a "
         "pixel column's periphery can take; the bit is longer (83.52 um) than a row of "
         "other cells, so one per row keeps the column as narrow as the bit.  Each row is "
         "tap | channel fill | bit | channel fill; the fills carry the row's RFN/RFP tracks "
         "through and leave Metal3/Metal4 free for the straps and the lines between rows.",
         "",
         "**Every bit sees the same load** (specification, section 8.2): each bit's Q/QN "
         "drives exactly one next bit's CK/CKN and SI/SIN; the last bit drives the dummy "
         "bit (its own outputs drive nothing) and the output pin's short stub.",
         "",
         "Bias: every row's RFN and RFP run on the cells' own Metal2 tracks, one piece from "
         "the left edge to the right edge (the cells abut); Metal3 straps over the tap and "
         f"the left channel (x {', '.join(f'{k} {v}' for k, v in g['strap_x_um'].items())} "
         "um) join every row's tracks (Via2) and rails (Via1 + Metal2 + Via2) to the pins.",
         "",
         "Routing: Metal5 along the rows, Metal4 up the channels and wherever the bits "
         "leave Metal4 free; a via stack reaches each bit pin (counter/access.py, "
         "counter/route.py).  Wire per net (Metal4 + Metal5, um): "
         + ", ".join(f"{k} {v}" for k, v in g["route_um"].items()) + ".",
         "", "## Sign-off", "", "- " + _verdict(data["signoff"]), ""]
    sim = data.get("simulation")
    if sim:
        L += ["## Extracted simulation (kpex 2.5D CC of the whole column, ngspice)", "",
              "The standard sequence: clear (S = 1 and S = 0, SI = 0, SCK pulses), count "
              f"{2 ** n + 3} hits with S = 0 (every value 0..{2 ** n - 1}, the wrap, three "
              f"more), shift the count out with S = 1 ({n} SCK pulses), then CK pulses with "
              "S = 1, which a good column ignores.  RFP from an ideal replica loop, RFN from a "
              "diode copy of the tail (the cell benches' bias).", ""]
        L += report_lines(sim)
        rate = data.get("count_rate")
        if rate:
            L += [f"**Count rate** (specification, section 8.4): {rate['hits']} periodic hits at "
                  f"{rate['rate_hz'] / 1e6:.0f} MHz at {rate['corner']} from a cleared column, "
                  f"then idle periods and the count shifted out: "
                  f"{''.join(map(str, rate['stream']))} against "
                  f"{''.join(map(str, rate['stream_expected']))} -- "
                  + ("every hit counted." if rate["ok"] else "hits lost.") , ""]
    else:
        L += ["## Extracted simulation", "",
              "Not run for this column (layout, DRC and LVS only).", ""]
    dmg = data.get("damaged") or {}
    if dmg:
        L += ["## Damaged copies (specification, sections 10.2 and 10.3)", ""]
        sw = dmg.get("swap_select")
        if sw:
            L += [f"- **{sw['what']}.**  The bit's own LVS: "
                  f"{'PASS' if sw['cell_lvs_pass'] else 'FAIL'} ({sw['cell_lvs']}).  The column: "
                  + _verdict(sw["signoff"]) + ".  Extracted column, standard sequence, "
                  "CK pulses with S = 0 / with S = 1: "
                  + "; ".join(f"{c}: {sw['count_phase'][c]} / {sw['final_phase'][c]}"
                              for c in sw["states"])
                  + " (a good column counts / holds: this one swaps count and shift)."]
        cut = dmg.get("cut_rfp")
        if cut:
            L += [f"- **{cut['what']}.**  " + _verdict(cut["signoff"]) + ".  The continuity "
                  "check (counter/signoff.py) catches it whatever feeds the bias: every row's "
                  "RFN and RFP must be one piece of Metal2 from edge to edge.  Fed from one "
                  "end, as here, LVS fails as well (the cells right of the gap sit on a net "
                  "of their own); fed from both ends, LVS would still match, so the "
                  "geometric check is the one that cannot miss a cut.  DRC does not see it "
                  "(a gap is legal metal)."]
        L.append("")
    return "\n".join(L)


def write_report(spec: CounterSpec, data: dict, path) -> Path:
    return write_atomic(path, report_text(spec, data))
