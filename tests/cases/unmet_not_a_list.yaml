unmet:
  subject: mcml_and2_x1
