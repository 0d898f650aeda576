# MCML library: extracted figures

kpex 2.5D (CC) extraction, ngspice with the kit models; tt 1.2 V 27 C, ss 1.08 V 125 C. Per-corner detail and the schematic figures: NAME.md.

| cell | area um2 | I tt uA | swing tt/ss mV | gain tt/ss | FO1 tt/ss ps | FO4 tt/ss ps | toggle tt GHz | headroom margin ss mV |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| mcml_buf_x1 | 25.40 | 39.2 | 347 / 344 | 1.31 / 1.24 | 47.2 / 50.1 | 133.1 / 136.7 | 2.09 | 63 |
| mcml_buf_x2 | 39.92 | 78.4 | 347 / 344 | 1.31 / 1.24 | 42.0 / 44.4 | 118.6 / 121.5 | 2.35 | 63 |
| mcml_buf_x4 | 68.95 | 156.8 | 347 / 344 | 1.31 / 1.24 | 40.0 / 42.2 | 113.7 / 116.1 | 2.48 | 63 |
