# mcml_tie

Function: **tie**. Size 6.72 x 3.78 um (14 sites of 0.48 um), area 25.40 um2.

Constant differential outputs for unused MCML inputs: Z = logic 1 (VDD), ZN = logic 0 (VDD - swing). The tail (RFN) current is steered by a pair device whose gate is tied to VDD into ZN; its twin (gate on VSS) is off; PMOS loads on RFP. Sizes of mcml_buf_x1.

DC operating point, kpex 2.5D extracted netlist, bias of the buffer bench (RFN: tail current into a diode copy of the tail; RFP: ideal replica).

| corner | VDD V | T C | Z V | library high V | ZN V | library low V | error high / low (% of swing) | I(VDD) uA | RFP V |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt | 1.20 | 27 | 1.2000 | 1.2000 | 0.8547 | 0.8500 | 0.0 / 1.3 | 39.2 | 0.362 |
| ss | 1.08 | 125 | 1.0800 | 1.0800 | 0.7356 | 0.7300 | 0.0 / 1.6 | 37.1 | 0.197 |
| ff | 1.32 | -40 | 1.3200 | 1.3200 | 0.9749 | 0.9700 | 0.0 / 1.4 | 41.4 | 0.541 |
