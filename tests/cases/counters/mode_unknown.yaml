# bad counter spec: count_shift is the only mode
name: mode_unknown
bits: 4
kind: ripple
mode: count_only
drive: x1
bias: pins
delay_spread_bound_ps: {tt: 50, ss: 60}
