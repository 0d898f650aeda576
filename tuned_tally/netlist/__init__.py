from .cdl import cell_cdl, PIN_ORDER, pin_order, write_cdl

__all__ = ["cell_cdl", "PIN_ORDER", "pin_order", "write_cdl"]
