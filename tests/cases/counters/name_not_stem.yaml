# bad counter spec: the name differs from the file's stem
name: mcml_ripple4_x1
bits: 4
kind: ripple
mode: count_shift
drive: x1
bias: pins
delay_spread_bound_ps: {tt: 50, ss: 60}
