// tuned_tally: behavioural model of an MCML cell (differential).
// function xor3: Z = A ^ B ^ C, ZN = ~Z. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_xor3_x1 (A, AN, B, BN, C, CN, Z, ZN, RFN, RFP, VDD, VSS);
  input A, AN, B, BN, C, CN;
  output Z, ZN;
  inout RFN, RFP;
  inout VDD, VSS;

  assign Z = A ^ B ^ C;
  assign ZN = ~Z;

  specify
    (A => Z) = (0.4277, 0.4190);
    (AN => ZN) = (0.4190, 0.4277);
    (A => ZN) = (0.4190, 0.4277);
    (AN => Z) = (0.4277, 0.4190);
    (B => Z) = (0.3102, 0.3091);
    (BN => ZN) = (0.3091, 0.3102);
    (B => ZN) = (0.3091, 0.3102);
    (BN => Z) = (0.3102, 0.3091);
    (C => Z) = (0.0939, 0.0932);
    (CN => ZN) = (0.0932, 0.0939);
    (C => ZN) = (0.0932, 0.0939);
    (CN => Z) = (0.0939, 0.0932);
  endspecify
endmodule
`endcelldefine
