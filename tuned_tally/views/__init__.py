"""Abstract views of a cell: LEF (from its GDS), Liberty and Verilog (from spec and results)."""
from .lef import write_lef
from .liberty import write_liberty, liberty_data_from_results
from .verilog import write_verilog

__all__ = ["write_lef", "write_liberty", "liberty_data_from_results", "write_verilog"]
