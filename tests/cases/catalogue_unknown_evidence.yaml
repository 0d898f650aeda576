entries:
  - {id: x, section: "8.1", what: a column, built_when: {wish: yes}}
