# bad counter spec: the replica bias in the column is not built
name: bias_replica
bits: 4
kind: ripple
mode: count_shift
drive: x1
bias: replica
delay_spread_bound_ps: {tt: 50, ss: 60}
