// tuned_tally: behavioural model of an MCML cell (differential).
// function buf: Z = A, ZN = ~Z. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_buf_x4 (A, AN, Z, ZN, RFN, RFP, VDD, VSS);
  input A, AN;
  output Z, ZN;
  inout RFN, RFP;
  inout VDD, VSS;

  assign Z = A;
  assign ZN = ~Z;

  specify
    (A => Z) = (0.0400, 0.0400);
    (AN => ZN) = (0.0400, 0.0400);
    (A => ZN) = (0.0400, 0.0400);
    (AN => Z) = (0.0400, 0.0400);
  endspecify
endmodule
`endcelldefine
