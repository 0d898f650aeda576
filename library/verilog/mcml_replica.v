// tuned_tally: MCML replica bias (analog; pins only, no behaviour).
`timescale 1ns/1ps
`celldefine
module mcml_replica (RFN, RFP, VDD, VSS);
  inout RFN, RFP;
  inout VDD, VSS;
  // RFN: reference current in (diode tail copy); RFP: OTA output for the PMOS loads
endmodule
`endcelldefine
