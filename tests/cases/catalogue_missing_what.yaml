entries:
  - {id: x, section: "8.1", built_when: {cell: mcml_x}}
