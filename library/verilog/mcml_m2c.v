// tuned_tally: behavioural model, MCML-to-CMOS: Z = A (rail to rail); x when A and AN agree.
`timescale 1ns/1ps
`celldefine
module mcml_m2c (A, AN, Z, RFN, RFP, VDD, VSS);
  input A, AN;
  output Z;
  inout RFN, RFP;
  inout VDD, VSS;

  assign Z = (A === ~AN) ? A : 1'bx;

  specify
    (A => Z) = (0.3290, 0.3170);
    (AN => Z) = (0.3290, 0.3170);
  endspecify
endmodule
`endcelldefine
