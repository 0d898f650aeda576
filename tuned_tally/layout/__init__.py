"""Layout: PDKMaster cells on the tuned-tally canvas (one file per cell family)."""
