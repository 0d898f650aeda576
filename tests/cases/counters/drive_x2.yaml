# bad counter spec: x2 is a drive, but its counter bit is not in the library
name: drive_x2
bits: 4
kind: ripple
mode: count_shift
drive: x2
bias: pins
delay_spread_bound_ps: {tt: 50, ss: 60}
