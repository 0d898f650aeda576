# bad counter spec: drives are x1, x2, x4
name: drive_x8
bits: 4
kind: ripple
mode: count_shift
drive: x8
bias: pins
delay_spread_bound_ps: {tt: 50, ss: 60}
