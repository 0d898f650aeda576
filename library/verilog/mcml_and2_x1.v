// tuned_tally: behavioural model of an MCML cell (differential).
// function and2: Z = A & B, ZN = ~Z. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_and2_x1 (A, AN, B, BN, Z, ZN, RFN, RFP, VDD, VSS);
  input A, AN, B, BN;
  output Z, ZN;
  inout RFN, RFP;
  inout VDD, VSS;

  assign Z = A & B;
  assign ZN = ~Z;

  specify
    (A => Z) = (0.1321, 0.0983);
    (AN => ZN) = (0.0983, 0.1321);
    (A => ZN) = (0.0983, 0.1321);
    (AN => Z) = (0.1321, 0.0983);
    (B => Z) = (0.0763, 0.0719);
    (BN => ZN) = (0.0719, 0.0763);
    (B => ZN) = (0.0719, 0.0763);
    (BN => Z) = (0.0763, 0.0719);
  endspecify
endmodule
`endcelldefine
