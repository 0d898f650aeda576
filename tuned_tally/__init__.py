"""tuned-tally: MCML cells and column counters for IHP SG13G2."""
__version__ = "0.1.0"
