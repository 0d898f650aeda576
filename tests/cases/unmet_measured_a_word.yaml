unmet:
  - {subject: mcml_and2_x1, figure: spread_tt, target: "<= 35 ps", measured: "not built", repeatability: "2 %: r", why: r}
