// tuned_tally: behavioural model of an MCML cell (differential).
// function dlat: Q follows D while CK = 1 and holds while CK = 0, QN = ~Q. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_dlat_x1 (D, DN, CK, CKN, Q, QN, RFN, RFP, VDD, VSS);
  input D, DN, CK, CKN;
  output Q, QN;
  inout RFN, RFP;
  inout VDD, VSS;

  reg IQ;
  always @* if (CK) IQ = D;
  assign Q = IQ;
  assign QN = ~IQ;

  specify
    (D => Q) = (0.1583, 0.1468);
    (DN => QN) = (0.1468, 0.1583);
    (D => QN) = (0.1468, 0.1583);
    (DN => Q) = (0.1583, 0.1468);
    (posedge CK => (Q +: D)) = (0.2268, 0.2289);
    (negedge CKN => (QN -: D)) = (0.2289, 0.2268);
    (posedge CK => (QN -: D)) = (0.2289, 0.2268);
    (negedge CKN => (Q +: D)) = (0.2268, 0.2289);
    $setup(D, negedge CK, 0.0764);
    $hold(negedge CK, D, -0.0707);
    $setup(DN, negedge CK, 0.0764);
    $hold(negedge CK, DN, -0.0707);
    $setup(D, posedge CKN, 0.0764);
    $hold(posedge CKN, D, -0.0707);
    $setup(DN, posedge CKN, 0.0764);
    $hold(posedge CKN, DN, -0.0707);
  endspecify
endmodule
`endcelldefine
