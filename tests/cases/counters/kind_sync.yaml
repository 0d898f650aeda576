# bad counter spec: the synchronous column needs the carry/enable bit
name: kind_sync
bits: 4
kind: sync
mode: count_shift
drive: x1
bias: pins
delay_spread_bound_ps: {tt: 50, ss: 60}
