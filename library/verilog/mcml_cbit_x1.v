// tuned_tally: behavioural model of an MCML cell (differential).
// function cbit: K = S ? SCK : CK; on the rising edge of K, Q takes SI (S = 1, shift) or toggles (S = 0, count), QN = ~Q; S changes only while CK = SCK = 0. RFN/RFP are analog bias, VDD/VSS supplies.
`timescale 1ns/1ps
`celldefine
module mcml_cbit_x1 (CK, CKN, SCK, SCKN, S, SN, SI, SIN, Q, QN, RFN, RFP, VDD, VSS);
  input CK, CKN, SCK, SCKN, S, SN, SI, SIN;
  output Q, QN;
  inout RFN, RFP;
  inout VDD, VSS;

  reg IQ;
  wire K = S ? SCK : CK;
  always @(posedge K) IQ <= S ? SI : ~IQ;
  assign Q = IQ;
  assign QN = ~IQ;

  specify
    if (!S && SN) (posedge CK => (Q -: Q)) = (0.5426, 0.5549);
    if (!S && SN) (negedge CKN => (QN -: QN)) = (0.5549, 0.5426);
    if (!S && SN) (posedge CK => (QN -: QN)) = (0.5549, 0.5426);
    if (!S && SN) (negedge CKN => (Q -: Q)) = (0.5426, 0.5549);
    if (S && !SN) (posedge SCK => (Q +: SI)) = (0.5335, 0.5528);
    if (S && !SN) (negedge SCKN => (QN -: SI)) = (0.5528, 0.5335);
    if (S && !SN) (posedge SCK => (QN -: SI)) = (0.5528, 0.5335);
    if (S && !SN) (negedge SCKN => (Q +: SI)) = (0.5335, 0.5528);
    $setup(SI, posedge SCK, 0.0054);
    $hold(posedge SCK, SI, 0.0441);
    $setup(SIN, posedge SCK, 0.0054);
    $hold(posedge SCK, SIN, 0.0441);
    $setup(SI, negedge SCKN, 0.0054);
    $hold(negedge SCKN, SI, 0.0441);
    $setup(SIN, negedge SCKN, 0.0054);
    $hold(negedge SCKN, SIN, 0.0441);
    $setup(S, posedge SCK, 0.0000);
    $hold(posedge SCK, S, 0.3612);
    $setup(SN, posedge SCK, 0.0000);
    $hold(posedge SCK, SN, 0.3612);
    $setup(S, negedge SCKN, 0.0000);
    $hold(negedge SCKN, S, 0.3612);
    $setup(SN, negedge SCKN, 0.0000);
    $hold(negedge SCKN, SN, 0.3612);
    $setup(S, posedge CK, 0.1113);
    $hold(posedge CK, S, 0.4396);
    $setup(SN, posedge CK, 0.1113);
    $hold(posedge CK, SN, 0.4396);
    $setup(S, negedge CKN, 0.1113);
    $hold(negedge CKN, S, 0.4396);
    $setup(SN, negedge CKN, 0.1113);
    $hold(negedge CKN, SN, 0.4396);
  endspecify
endmodule
`endcelldefine
