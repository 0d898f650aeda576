# Replica bias (issue 4): RFN from the reference current (tail_current into
# RFN), RFP from a two-stage OTA holding an x1 replica at VDD - target_swing.
# load/pair/tail: the x1 buffer's (cells/mcml_buf_x1.yaml).
name: mcml_replica
function: replica
tail_multiple: 1
target_swing: 0.35
tail_current: 40.0e-6
load: {w: 0.80, l: 0.13}
pair: {w: 1.68, l: 0.13}
tail: {w: 1.68, l: 0.50}
stack_depth: 1
