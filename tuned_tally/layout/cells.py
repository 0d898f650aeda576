"""Cell families by function: spec.function -> layout class."""
from __future__ import annotations

from .buffer import McmlBuffer
from .logic import McmlLogic

FAMILIES = {"buf": McmlBuffer}


def build_layout(spec):
    """The buffer keeps its hand-planned family; every other function is laid
    out from its steering tree by the logic family."""
    from ..spec.cell_spec import SUPPORT_MODULES
    if spec.function in SUPPORT_MODULES:
        import importlib
        mod = importlib.import_module(f"{__package__}.{SUPPORT_MODULES[spec.function]}")
        return mod.build_support_layout(spec)
    return FAMILIES.get(spec.function, McmlLogic)(spec)
