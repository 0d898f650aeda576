// tuned_tally: behavioural model of an MCML cell (differential).
// function maj3: Z = (A & B) | (A & C) | (B & C), ZN = ~Z. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_maj3_x1 (A, AN, B, BN, C, CN, Z, ZN, RFN, RFP, VDD, VSS);
  input A, AN, B, BN, C, CN;
  output Z, ZN;
  inout RFN, RFP;
  inout VDD, VSS;

  assign Z = (A & B) | (A & C) | (B & C);
  assign ZN = ~Z;

  specify
    (A => Z) = (0.4474, 0.4542);
    (AN => ZN) = (0.4542, 0.4474);
    (A => ZN) = (0.4542, 0.4474);
    (AN => Z) = (0.4474, 0.4542);
    (B => Z) = (0.3338, 0.3463);
    (BN => ZN) = (0.3463, 0.3338);
    (B => ZN) = (0.3463, 0.3338);
    (BN => Z) = (0.3338, 0.3463);
    (C => Z) = (0.1316, 0.1391);
    (CN => ZN) = (0.1391, 0.1316);
    (C => ZN) = (0.1391, 0.1316);
    (CN => Z) = (0.1316, 0.1391);
  endspecify
endmodule
`endcelldefine
