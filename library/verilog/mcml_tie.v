// tuned_tally: MCML support cell (differential library).
`timescale 1ns/1ps
`celldefine
module mcml_tie (Z, ZN, RFN, RFP, VDD, VSS);
  output Z, ZN;
  inout RFN, RFP;
  inout VDD, VSS;
  // constant differential logic 1 on (Z, ZN); swap the wires for a 0
  assign Z = 1'b1;
  assign ZN = 1'b0;
endmodule
`endcelldefine
