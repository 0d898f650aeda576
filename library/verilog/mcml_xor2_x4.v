// tuned_tally: behavioural model of an MCML cell (differential).
// function xor2: Z = A ^ B, ZN = ~Z. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_xor2_x4 (A, AN, B, BN, Z, ZN, RFN, RFP, VDD, VSS);
  input A, AN, B, BN;
  output Z, ZN;
  inout RFN, RFP;
  inout VDD, VSS;

  assign Z = A ^ B;
  assign ZN = ~Z;

  specify
    (A => Z) = (0.1905, 0.1693);
    (AN => ZN) = (0.1693, 0.1905);
    (A => ZN) = (0.1693, 0.1905);
    (AN => Z) = (0.1905, 0.1693);
    (B => Z) = (0.0653, 0.0722);
    (BN => ZN) = (0.0722, 0.0653);
    (B => ZN) = (0.0722, 0.0653);
    (BN => Z) = (0.0653, 0.0722);
  endspecify
endmodule
`endcelldefine
