// tuned_tally: behavioural model of an MCML cell (differential).
// function maj3: Z = (A & B) | (A & C) | (B & C), ZN = ~Z. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_maj3_x4 (A, AN, B, BN, C, CN, Z, ZN, RFN, RFP, VDD, VSS);
  input A, AN, B, BN, C, CN;
  output Z, ZN;
  inout RFN, RFP;
  inout VDD, VSS;

  assign Z = (A & B) | (A & C) | (B & C);
  assign ZN = ~Z;

  specify
    (A => Z) = (0.3894, 0.3782);
    (AN => ZN) = (0.3782, 0.3894);
    (A => ZN) = (0.3782, 0.3894);
    (AN => Z) = (0.3894, 0.3782);
    (B => Z) = (0.2891, 0.2931);
    (BN => ZN) = (0.2931, 0.2891);
    (B => ZN) = (0.2931, 0.2891);
    (BN => Z) = (0.2891, 0.2931);
    (C => Z) = (0.1097, 0.1162);
    (CN => ZN) = (0.1162, 0.1097);
    (C => ZN) = (0.1162, 0.1097);
    (CN => Z) = (0.1097, 0.1162);
  endspecify
endmodule
`endcelldefine
