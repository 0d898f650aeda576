// tuned_tally: behavioural model of an MCML cell (differential).
// function maj3: Z = (A & B) | (A & C) | (B & C), ZN = ~Z. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_maj3_x2 (A, AN, B, BN, C, CN, Z, ZN, RFN, RFP, VDD, VSS);
  input A, AN, B, BN, C, CN;
  output Z, ZN;
  inout RFN, RFP;
  inout VDD, VSS;

  assign Z = (A & B) | (A & C) | (B & C);
  assign ZN = ~Z;

  specify
    (A => Z) = (0.4107, 0.4087);
    (AN => ZN) = (0.4087, 0.4107);
    (A => ZN) = (0.4087, 0.4107);
    (AN => Z) = (0.4107, 0.4087);
    (B => Z) = (0.3048, 0.3158);
    (BN => ZN) = (0.3158, 0.3048);
    (B => ZN) = (0.3158, 0.3048);
    (BN => Z) = (0.3048, 0.3158);
    (C => Z) = (0.1177, 0.1243);
    (CN => ZN) = (0.1243, 0.1177);
    (C => ZN) = (0.1243, 0.1177);
    (CN => Z) = (0.1177, 0.1243);
  endspecify
endmodule
`endcelldefine
