"""Replica bias: RFN from a reference current, RFP from a two-stage OTA.

Pins: RFN RFP VDD VSS.  The column's reference current (spec.tail_current,
40 uA for the x1 buffer) is forced INTO the RFN pin: it flows through a
diode-connected copy of one x1 tail, so RFN is the gate voltage at which an
x1 tail carries that current (the same choice the buffer bench made).  A
current reference rather than a resistor: the tail current is then what the
column's reference says at every corner, and the swing reference below is
I*R with the same current.

RFP: an x1 replica half circuit (load on RFP, pair on with its gate at VDD,
tail on RFN) gives REP = VDD - I*R_load.  A reference branch of the same
pair and tail copies under an rppd resistor gives VREF = VDD - I*R_ppd.  A
two-stage OTA forces REP = VREF, so R_load = R_ppd and every cell whose loads
share RFP swings I*R_ppd:

- stage 1: NMOS pair (VREF on the diode side, REP on the output side: the
  replica inverts, stage 2 inverts, so the loop is negative), PMOS mirror load
  with a diode-connected PMOS of the same size on each side.  The diodes keep
  the first-stage gain low (~1-3) and its output node X low-impedance, so X
  is a non-dominant pole; on both sides they keep X = P1 at balance (no
  systematic offset).  Tail: a narrow copy of the x1 tail on RFN.
- stage 2: PMOS common source from VDD (gate X) drives RFP against an NMOS
  sink on RFN; it reaches RFP = 0.17 V at ss, where a one-stage OTA could not.
- compensation: the dominant pole is RFP itself, with a PMOS MOS capacitor
  (gate RFP, source/drain/bulk VDD: always strongly inverted, as VDD - RFP
  >= 0.7 V at every corner).  It decouples RFP to VDD, which is the
  reference the loads need (their Vsg).  A Miller capacitor from X to RFP was
  tried first: X - RFP is 0.05..0.5 V, so a MOS capacitor there never
  inverts and the loop measured -20..-70 deg of phase margin; an ideal
  0.5 pF with 10 kOhm nulling gave 65-79 deg, but it cannot be drawn as MOS
  (and a metal one would be ~500 um2).  See characterize/bias.py for figures.

Sizes: W totals in um; layout splits them into fingers.
"""
from __future__ import annotations

import math
from typing import TYPE_CHECKING

from .cdl import NMOS, PMOS

if TYPE_CHECKING:
    from ..spec import CellSpec

PINS = ("RFN", "RFP", "VDD", "VSS")

# OTA sizes (W, L in um), chosen in build/ design runs; the reasons are above.
OTA_TAIL = (0.30, 0.50)     # ~7 uA at RFN (x1 tail 1.68/0.5 carries 40 uA)
OTA_IN = (0.50, 1.00)       # input pair, long L: matching, low gm
OTA_LOAD = (1.00, 0.50)     # mirror and the two diodes: P1 and X sit at VDD - ~0.4 V
STAGE2_P = (2.86, 0.50)     # 2.86 x OTA_LOAD: same Vsg at ~1.4 uA x 2.86 / 0.25 of the tail
STAGE2_N = (0.21, 0.50)     # ~5 uA sink on RFN (drawn with 0.30 um contact columns: a dogbone)
CAP = (4.80, 11.50)         # PMOS MOS capacitor on RFP, ~0.75 pF: 6 fingers of the 0.80 um PMOS band
# rppd reference resistor: R = l / w x 260 Ohm/sq (+ heads).  Target swing
# 0.35 V at 40 uA is 8.75 kOhm; l = 17.6 um centres the corner spread
# (measured with the x1 tail's own current, which the mirror sets a few % off).
RPPD_W = 0.50
RPPD_L_PER_KOHM = 17.6 / 8.75


def rppd_size(spec: CellSpec) -> tuple[float, float]:
    r_kohm = spec.target_swing / spec.tail_current / 1e3
    return RPPD_W, round(RPPD_L_PER_KOHM * r_kohm, 2)


def x1_fingers(spec: CellSpec) -> dict:
    """Fingers of the x1 buffer's devices as its layout draws them
    (layout/buffer.py: the pair splits to fit the NMOS band, a load finger
    over each pair finger; the tail splits to fit the band).  The replica
    copies must see the same finger widths as the cells they bias."""
    from ..canvas import canvas
    cv = canvas()
    nb = cv.nact_top - cv.nact_bottom
    fp = max(1, math.ceil(spec.pair.w / nb - 1e-9))
    ft = max(1, math.ceil(spec.tail.w / nb - 1e-9))
    return {"load": fp, "pair": fp, "tail": ft}


def fingers(spec: CellSpec) -> dict:
    """Fingers per device (name -> n) for the benches: the copies of the x1
    cell as the buffer draws them, every OTA device one finger."""
    f = x1_fingers(spec)
    return {"MDIODE": f["tail"], "MRLOAD": f["load"], "MRPAIR": f["pair"], "MRTAIL": f["tail"],
            "MFPAIR": f["pair"], "MFTAIL": f["tail"]}


def support_pins(function: str) -> tuple:
    return PINS


def mos_devices(spec: CellSpec):
    """(name, d, g, s, b, model, W, L) of every MOS of the replica bias."""
    ld, pr, tl = spec.load, spec.pair, spec.tail
    return [
        ("MDIODE", "RFN", "RFN", "VSS", "VSS", NMOS, tl.w, tl.l),
        # replica half circuit of the x1 gate
        ("MRLOAD", "REP", "RFP", "VDD", "VDD", PMOS, ld.w, ld.l),
        ("MRPAIR", "REP", "VDD", "RT", "VSS", NMOS, pr.w, pr.l),
        ("MRTAIL", "RT", "RFN", "VSS", "VSS", NMOS, tl.w, tl.l),
        # reference branch under the rppd
        ("MFPAIR", "VREF", "VDD", "FT", "VSS", NMOS, pr.w, pr.l),
        ("MFTAIL", "FT", "RFN", "VSS", "VSS", NMOS, tl.w, tl.l),
        # OTA stage 1
        ("MIN1", "P1", "VREF", "OT", "VSS", NMOS, *OTA_IN),
        ("MIN2", "X", "REP", "OT", "VSS", NMOS, *OTA_IN),
        ("MOTAIL", "OT", "RFN", "VSS", "VSS", NMOS, *OTA_TAIL),
        ("ML1", "P1", "P1", "VDD", "VDD", PMOS, *OTA_LOAD),
        ("ML2", "X", "P1", "VDD", "VDD", PMOS, *OTA_LOAD),
        ("MD1", "P1", "P1", "VDD", "VDD", PMOS, *OTA_LOAD),
        ("MD2", "X", "X", "VDD", "VDD", PMOS, *OTA_LOAD),
        # OTA stage 2 and the RFP capacitor
        ("MP2", "RFP", "X", "VDD", "VDD", PMOS, *STAGE2_P),
        ("MN2", "RFP", "RFN", "VSS", "VSS", NMOS, *STAGE2_N),
        ("MCAP", "VDD", "RFP", "VDD", "VDD", PMOS, *CAP),
    ]


def support_devices(spec: CellSpec):
    w, l = rppd_size(spec)
    r = spec.target_swing / spec.tail_current
    card = (f"RREF VDD VREF {r / 1e3:.4g}K $SUB=VSS $[rppd] m=1 l={l:g}u w={w:g}u")
    return [*mos_devices(spec), ("RREF", "raw", card)]
