"""The extracted netlist is written in one canonical order (verify.extract.
canonical_subckt): kpex names internal nets, orders devices and ports, and
picks drain/source differently from run to run, and ngspice's figures follow
the text's order (dff x2 moved by up to 3 % between builds of one GDS)."""
from __future__ import annotations

from tuned_tally.verify.extract import canonical_subckt

RUN_A = """.SUBCKT cellx Z ZN A AN VSS VDD
X_1 kpx_1 A Z VSS sg13_lv_nmos w=8.4e-07 l=1.3e-07 as=2.856e-13 ad=1.596e-13 ps=2.36e-06 pd=1.22e-06
X_2 kpx_1 AN ZN VSS sg13_lv_nmos w=8.4e-07 l=1.3e-07 as=2.856e-13 ad=1.596e-13 ps=2.36e-06 pd=1.22e-06
X_3 kpx_1 kpx_2 VSS VSS sg13_lv_nmos w=1.68e-06 l=5e-07 as=3e-13 ad=3e-13 ps=2e-06 pd=2e-06
Cext_1 kpx_1 VSS 1.5f
Cext_2 Z kpx_2 0.25f
Cext_3 kpx_2 VSS 0.75f
.ENDS cellx
"""
# the same circuit as another run writes it: nets renumbered, cards and ports
# reordered, a capacitor's ends and a device's drain/source swapped
RUN_B = """.SUBCKT cellx VDD A ZN VSS Z AN
Cext_1 VSS kpx_9 0.75f
X_1 ZN AN kpx_4 VSS sg13_lv_nmos l=1.3e-07 w=8.4e-07 as=1.596e-13 ad=2.856e-13 ps=1.22e-06 pd=2.36e-06
Cext_2 kpx_4 VSS 1.5f
X_2 kpx_4 kpx_9 VSS VSS sg13_lv_nmos w=1.68e-06 l=5e-07 as=3e-13 ad=3e-13 ps=2e-06 pd=2e-06
X_3 kpx_4 A Z VSS sg13_lv_nmos w=8.4e-07 l=1.3e-07 as=2.856e-13 ad=1.596e-13 ps=2.36e-06 pd=1.22e-06
Cext_3 kpx_9 Z 0.25f
.ENDS cellx
"""


def test_two_runs_of_one_layout_give_one_text():
    a, b = canonical_subckt(RUN_A, "cellx"), canonical_subckt(RUN_B, "cellx")
    assert a == b
    lines = a.splitlines()
    assert lines[0] == ".SUBCKT cellx A AN VDD VSS Z ZN"
    assert len(lines) == 8 and lines[-1] == ".ENDS cellx"
    assert sum(ln.startswith("X") for ln in lines) == 3
    assert sum(ln.startswith("C") for ln in lines) == 3
    assert "kpx" not in a


def test_a_different_circuit_gives_a_different_text():
    moved = RUN_B.replace("Cext_3 kpx_9 Z 0.25f", "Cext_3 kpx_9 ZN 0.25f")
    assert canonical_subckt(moved, "cellx") != canonical_subckt(RUN_A, "cellx")
