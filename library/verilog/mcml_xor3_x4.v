// tuned_tally: behavioural model of an MCML cell (differential).
// function xor3: Z = A ^ B ^ C, ZN = ~Z. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_xor3_x4 (A, AN, B, BN, C, CN, Z, ZN, RFN, RFP, VDD, VSS);
  input A, AN, B, BN, C, CN;
  output Z, ZN;
  inout RFN, RFP;
  inout VDD, VSS;

  assign Z = A ^ B ^ C;
  assign ZN = ~Z;

  specify
    (A => Z) = (0.3871, 0.3715);
    (AN => ZN) = (0.3715, 0.3871);
    (A => ZN) = (0.3715, 0.3871);
    (AN => Z) = (0.3871, 0.3715);
    (B => Z) = (0.2711, 0.2726);
    (BN => ZN) = (0.2726, 0.2711);
    (B => ZN) = (0.2726, 0.2711);
    (BN => Z) = (0.2711, 0.2726);
    (C => Z) = (0.0759, 0.0756);
    (CN => ZN) = (0.0756, 0.0759);
    (C => ZN) = (0.0756, 0.0759);
    (CN => Z) = (0.0759, 0.0756);
  endspecify
endmodule
`endcelldefine
