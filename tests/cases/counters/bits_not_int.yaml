# bad counter spec: bits is not a whole number
name: bits_not_int
bits: 4.5
kind: ripple
mode: count_shift
drive: x1
bias: pins
delay_spread_bound_ps: {tt: 50, ss: 60}
