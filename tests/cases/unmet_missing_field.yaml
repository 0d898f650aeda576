unmet:
  - subject: mcml_and2_x1
    figure: spread_tt
    target: "<= 35 ps"
    measured: "41 ps"
    repeatability: "2 %: seeded bench"
