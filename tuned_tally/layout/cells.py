"""Cell families by function: spec.function -> layout class."""
from __future__ import annotations

from .buffer import McmlBuffer

FAMILIES = {"buf": McmlBuffer}


def build_layout(spec):
    return FAMILIES[spec.function](spec)
