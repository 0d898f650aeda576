unmet:
  - {subject: mcml_and2_x1, figure: spread_tt, target: "<= 35 ps", measured: "0.041 ns", repeatability: "2 %: r", why: r}
