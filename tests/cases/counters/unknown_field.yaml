# bad counter spec: a field the counter spec does not have
name: unknown_field
bits: 4
kind: ripple
mode: count_shift
drive: x1
bias: pins
delay_spread_bound_ps: {tt: 50, ss: 60}
clock_mhz: 500
