from .cdl import cell_cdl, PIN_ORDER, write_cdl

__all__ = ["cell_cdl", "PIN_ORDER", "write_cdl"]
