// tuned_tally: behavioural model of an MCML cell (differential).
// function xor3: Z = A ^ B ^ C, ZN = ~Z. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_xor3_x2 (A, AN, B, BN, C, CN, Z, ZN, RFN, RFP, VDD, VSS);
  input A, AN, B, BN, C, CN;
  output Z, ZN;
  inout RFN, RFP;
  inout VDD, VSS;

  assign Z = A ^ B ^ C;
  assign ZN = ~Z;

  specify
    (A => Z) = (0.4012, 0.3887);
    (AN => ZN) = (0.3887, 0.4012);
    (A => ZN) = (0.3887, 0.4012);
    (AN => Z) = (0.4012, 0.3887);
    (B => Z) = (0.2846, 0.2854);
    (BN => ZN) = (0.2854, 0.2846);
    (B => ZN) = (0.2854, 0.2846);
    (BN => Z) = (0.2846, 0.2854);
    (C => Z) = (0.0832, 0.0828);
    (CN => ZN) = (0.0828, 0.0832);
    (C => ZN) = (0.0828, 0.0832);
    (CN => Z) = (0.0832, 0.0828);
  endspecify
endmodule
`endcelldefine
