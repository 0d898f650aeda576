// tuned_tally: behavioural model, CMOS-to-MCML: Z = A, ZN = ~A (MCML levels).
`timescale 1ns/1ps
`celldefine
module mcml_c2m (A, Z, ZN, RFN, RFP, VDD, VSS);
  input A;
  output Z, ZN;
  inout RFN, RFP;
  inout VDD, VSS;

  assign Z = A;
  assign ZN = ~A;

  specify
    (A => Z) = (0.1088, 0.1256);
    (A => ZN) = (0.1256, 0.1088);
  endspecify
endmodule
`endcelldefine
