# bad counter spec: delay_spread_bound_ps left out
name: missing_bound
bits: 4
kind: ripple
mode: count_shift
drive: x1
bias: pins
