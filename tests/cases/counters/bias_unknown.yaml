# bad counter spec: bias from pins or a replica only
name: bias_unknown
bits: 4
kind: ripple
mode: count_shift
drive: x1
bias: bandgap
delay_spread_bound_ps: {tt: 50, ss: 60}
