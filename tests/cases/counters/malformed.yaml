# bad counter spec: a YAML syntax error (unclosed flow mapping)
name: malformed
bits: 4
kind: ripple
mode: count_shift
drive: x1
bias: pins
delay_spread_bound_ps: {tt: 50, ss: 60
