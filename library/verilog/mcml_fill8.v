// tuned_tally: MCML support cell (differential library).
`timescale 1ns/1ps
`celldefine
module mcml_fill8 (RFN, RFP, VDD, VSS);
  inout RFN, RFP;
  inout VDD, VSS;
  // physical only: fill (rails, taps, bias tracks)
endmodule
`endcelldefine
