// tuned_tally: structural model of the counter column mcml_ripple4_x1.
// ripple count/shift, 4 bits of mcml_cbit_x1 and a dummy bit (S = 0: count rising CK; S = 1: shift SI in on rising SCK, Q = the last bit, most significant first).
// Generated from the counter spec; the cells are the library's models.
`timescale 1ns/1ps
module mcml_ripple4_x1 (CK, CKN, SCK, SCKN, S, SN, SI, SIN, Q, QN, RFN, RFP, VDD, VSS);
  input CK;
  input CKN;
  input SCK;
  input SCKN;
  input S;
  input SN;
  input SI;
  input SIN;
  output Q;
  output QN;
  inout RFN;
  inout RFP;
  inout VDD;
  inout VSS;

  wire Q0;
  wire QN0;
  wire Q1;
  wire QN1;
  wire Q2;
  wire QN2;
  wire DUMMY_Q;
  wire DUMMY_QN;

  mcml_tap XTAP0 (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_fill8 XFILL0L (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_cbit_x1 XBIT0 (.CK(CK), .CKN(CKN), .SCK(SCK), .SCKN(SCKN), .S(S), .SN(SN), .SI(SI), .SIN(SIN), .Q(Q0), .QN(QN0), .RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_fill8 XFILL0R (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_tap XTAP1 (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_fill8 XFILL1L (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_cbit_x1 XBIT1 (.CK(QN0), .CKN(Q0), .SCK(SCK), .SCKN(SCKN), .S(S), .SN(SN), .SI(Q0), .SIN(QN0), .Q(Q1), .QN(QN1), .RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_fill8 XFILL1R (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_tap XTAP2 (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_fill8 XFILL2L (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_cbit_x1 XBIT2 (.CK(QN1), .CKN(Q1), .SCK(SCK), .SCKN(SCKN), .S(S), .SN(SN), .SI(Q1), .SIN(QN1), .Q(Q2), .QN(QN2), .RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_fill8 XFILL2R (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_tap XTAP3 (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_fill8 XFILL3L (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_cbit_x1 XBIT3 (.CK(QN2), .CKN(Q2), .SCK(SCK), .SCKN(SCKN), .S(S), .SN(SN), .SI(Q2), .SIN(QN2), .Q(Q), .QN(QN), .RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_fill8 XFILL3R (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_tap XTAP4 (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_fill8 XFILL4L (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_cbit_x1 XDUMMY (.CK(QN), .CKN(Q), .SCK(SCK), .SCKN(SCKN), .S(S), .SN(SN), .SI(Q), .SIN(QN), .Q(DUMMY_Q), .QN(DUMMY_QN), .RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
  mcml_fill8 XFILL4R (.RFN(RFN), .RFP(RFP), .VDD(VDD), .VSS(VSS));
endmodule
