// tuned_tally: behavioural model of an MCML cell (differential).
// function xor2: Z = A ^ B, ZN = ~Z. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_xor2_x1 (A, AN, B, BN, Z, ZN, RFN, RFP, VDD, VSS);
  input A, AN, B, BN;
  output Z, ZN;
  inout RFN, RFP;
  inout VDD, VSS;

  assign Z = A ^ B;
  assign ZN = ~Z;

  specify
    (A => Z) = (0.2062, 0.1947);
    (AN => ZN) = (0.1947, 0.2062);
    (A => ZN) = (0.1947, 0.2062);
    (AN => Z) = (0.2062, 0.1947);
    (B => Z) = (0.0899, 0.0908);
    (BN => ZN) = (0.0908, 0.0899);
    (B => ZN) = (0.0908, 0.0899);
    (BN => Z) = (0.0899, 0.0908);
  endspecify
endmodule
`endcelldefine
