# bad counter spec: a kind that is neither ripple nor sync
name: kind_unknown
bits: 4
kind: johnson
mode: count_shift
drive: x1
bias: pins
delay_spread_bound_ps: {tt: 50, ss: 60}
