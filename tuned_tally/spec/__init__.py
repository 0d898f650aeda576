from .cell_spec import CellSpec, Device, load_cell_spec, FUNCTIONS

__all__ = ["CellSpec", "Device", "load_cell_spec", "FUNCTIONS"]
