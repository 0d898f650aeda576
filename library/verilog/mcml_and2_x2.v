// tuned_tally: behavioural model of an MCML cell (differential).
// function and2: Z = A & B, ZN = ~Z. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_and2_x2 (A, AN, B, BN, Z, ZN, RFN, RFP, VDD, VSS);
  input A, AN, B, BN;
  output Z, ZN;
  inout RFN, RFP;
  inout VDD, VSS;

  assign Z = A & B;
  assign ZN = ~Z;

  specify
    (A => Z) = (0.1245, 0.0893);
    (AN => ZN) = (0.0893, 0.1245);
    (A => ZN) = (0.0893, 0.1245);
    (AN => Z) = (0.1245, 0.0893);
    (B => Z) = (0.0678, 0.0644);
    (BN => ZN) = (0.0644, 0.0678);
    (B => ZN) = (0.0644, 0.0678);
    (BN => Z) = (0.0678, 0.0644);
  endspecify
endmodule
`endcelldefine
