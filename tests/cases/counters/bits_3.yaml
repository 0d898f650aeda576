# bad counter spec: fewer bits than the 4..16 of the tuned-tally specification, section 4.2
name: bits_3
bits: 3
kind: ripple
mode: count_shift
drive: x1
bias: pins
delay_spread_bound_ps: {tt: 50, ss: 60}
