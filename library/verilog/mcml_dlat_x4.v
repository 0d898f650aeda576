// tuned_tally: behavioural model of an MCML cell (differential).
// function dlat: Q follows D while CK = 1 and holds while CK = 0, QN = ~Q. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_dlat_x4 (D, DN, CK, CKN, Q, QN, RFN, RFP, VDD, VSS);
  input D, DN, CK, CKN;
  output Q, QN;
  inout RFN, RFP;
  inout VDD, VSS;

  reg IQ;
  always @* if (CK) IQ = D;
  assign Q = IQ;
  assign QN = ~IQ;

  specify
    (D => Q) = (0.1403, 0.1102);
    (DN => QN) = (0.1102, 0.1403);
    (D => QN) = (0.1102, 0.1403);
    (DN => Q) = (0.1403, 0.1102);
    (posedge CK => (Q +: D)) = (0.1980, 0.2056);
    (negedge CKN => (QN -: D)) = (0.2056, 0.1980);
    (posedge CK => (QN -: D)) = (0.2056, 0.1980);
    (negedge CKN => (Q +: D)) = (0.1980, 0.2056);
    $setup(D, negedge CK, 0.0503);
    $hold(negedge CK, D, -0.0435);
    $setup(DN, negedge CK, 0.0503);
    $hold(negedge CK, DN, -0.0435);
    $setup(D, posedge CKN, 0.0503);
    $hold(posedge CKN, D, -0.0435);
    $setup(DN, posedge CKN, 0.0503);
    $hold(posedge CKN, DN, -0.0435);
  endspecify
endmodule
`endcelldefine
