"""Cell families by function: spec.function -> layout class."""
from __future__ import annotations

from .buffer import McmlBuffer
from .logic import McmlLogic

FAMILIES = {"buf": McmlBuffer}


def build_layout(spec):
    """The buffer keeps its hand-planned family; every other function is laid
    out from its steering tree by the logic family."""
    return FAMILIES.get(spec.function, McmlLogic)(spec)
