# bad counter spec: drive left out
name: missing_drive
bits: 4
kind: ripple
mode: count_shift
bias: pins
delay_spread_bound_ps: {tt: 50, ss: 60}
