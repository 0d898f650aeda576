unmet: []
not_built:
  - {id: mcml_tff_x1}
