"""The floor-plan items of the converter and replica families: risers (a
device-free Metal1 column with gate pads) and strips (the fingers of one
device in the NMOS row, the PMOS row or both, on shared columns)."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass
class Riser:
    net: str
    rows: str                 # "n", "p" or "np": pad rows with a contact
    x: float = 0.0


@dataclass
class Strip:
    nnets: list | None        # column nets, NMOS row (None: PMOS row only)
    ngate: str | None
    nw: float                 # per finger
    nl: float
    ntarget: object           # "rfn", "rfp" or (kind, index) of the gate's riser/column
    pnets: list | None = None
    pgate: str | None = None
    pw: float = 0.0
    pl: float = 0.0
    ptarget: object = None
    ties: tuple = ()          # (row, column index) dropped onto the RFN/RFP track
    nopad: tuple = ()         # columns without an rfp/rfn pad
    x0: float = 0.0
    cp: float = 0.0

    @property
    def ncols(self) -> int:
        return len(self.nnets if self.nnets is not None else self.pnets)

    @property
    def fingers(self) -> int:
        return self.ncols - 1

    def cols(self) -> list:
        return [round(self.x0 + k * self.cp, 4) for k in range(self.ncols)]

    def gates(self) -> list:
        return [round(self.x0 + (k + 0.5) * self.cp, 4) for k in range(self.fingers)]

    def through(self, j: int) -> bool:
        """Column j runs from NMOS to PMOS on one signal net."""
        return (self.pnets is not None and self.nnets is not None
                and self.nnets[j] == self.pnets[j] and self.nnets[j] not in ("VDD", "VSS"))


def alternate(a: str, b: str, fingers: int) -> list:
    """Column nets of a strip of `fingers` fingers with shared diffusions."""
    return [a if k % 2 == 0 else b for k in range(fingers + 1)]
