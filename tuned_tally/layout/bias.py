"""Layout of the replica bias (issue 4): not drawn yet.

The schematic (netlist/bias.py) and its benches (characterize/bias.py) are
done; the layout (16 MOS, one ~0.6 pF PMOS capacitor, one rppd) is not.
Building a replica cell stops here with one clear line rather than a
half-drawn cell.
"""
from __future__ import annotations

from ..errors import TallyError


def build_support_layout(spec):
    raise TallyError(spec.source or spec.name, "function",
                     "replica bias layout is not drawn yet (issue 4); "
                     "schematic only: tuned_tally.characterize.bias")
