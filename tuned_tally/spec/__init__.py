from .cell_spec import CellSpec, Device, load_cell_spec, FUNCTIONS
from .counter_spec import CounterSpec, load_counter_spec

__all__ = ["CellSpec", "Device", "load_cell_spec", "FUNCTIONS", "CounterSpec", "load_counter_spec"]
