// drcd4_tree: four-bit dual-rail completion detector built as a tree of
// spmuller cells (issue 6; compared against a one-cell drcd4 in
// reports/drcd4.md, written by scripts/drcd4.tcl).
// Bit i is the dual-rail pair (Ti, Fi).  D = C(V0, V1, V2, V3), Vi = Ti | Fi:
//   u01: D01 = C(V0, V1)      u23: D23 = C(V2, V3)      uc: D = C(D01, D23)
// Power pins are implicit, as in the cells' behavioural models
// (cells/<cell>/<cell>.v).  The c2's A input is the one next to its output
// node (the faster one): put the later-arriving half on A.
module drcd4_tree (input T0, input F0, input T1, input F1,
                   input T2, input F2, input T3, input F3,
                   output D);
  wire D01, D23;
  spmuller__drcd2_1 u01 (.T0(T0), .F0(F0), .T1(T1), .F1(F1), .D(D01));
  spmuller__drcd2_1 u23 (.T0(T2), .F0(F2), .T1(T3), .F1(F3), .D(D23));
  spmuller__c2_1    uc  (.A(D01), .B(D23), .Q(D));
endmodule
