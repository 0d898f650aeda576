"""Column counters: library cells tiled into a signed-off, simulated column."""
