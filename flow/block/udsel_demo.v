// udsel_demo: the Udsel demonstrator block, a structural netlist of Udsel cells only.
//
// This file is the one place that decides which cells the block flow uses: udsel/flow/block.py
// reads the cell list (for building, LEF, merge and LVS) from the module names instantiated here,
// and flow/block/flow.tcl takes the number of rows from the number of udsel_tap instances
// (one udsel_tap at the left end and one udsel_guard at the right end of every row).
//
//   S0, S1, BY, RT (CMOS) --udsel_cmos2cml--> select-level differential selects
//   CK_P/CK_N (data level) --udsel_ef_x1--> CKS (select level, for the latches)
//   D0..D3 --[u_m01, u_m23: mux2_x1 on S0]--> A, B --[u_m: mux2_x2 on S1]--> M   (4:1 tree)
//   M --[u_lat: latch_x1, opposite clock phase]--> Q
//   M, Q --[u_ml: mux2l_x1 on BY, retimed on CKS]--> R
//   R, M --[u_pre: mux2_x4 on RT]--> P      (x4: it drives both line drivers)
//   P --[u_drv2: drv_x2] + [u_drv4: drv_x4]--> LINE_P/LINE_N (one shared differential line)
//   LINE: udsel_term50 (2 x 50 ohm to VCC, source end) and udsel_term100 (100 ohm across)
//
// VB is a block port: udsel_bias and udsel_replica do not build yet (their rppd is taller than
// the template's interior band), so the tail bias comes from outside. Once udsel_bias builds,
// instantiate it here driving VB and drop the VB port. VCC/VSS are not written here: every
// cell's VCC/VSS join the block's VCC/VSS (global_connect in the flow, implicit in the LVS
// reference netlist).
module udsel_demo (
    input  D0_P, D0_N, D1_P, D1_N, D2_P, D2_N, D3_P, D3_N,
    input  S0, S1, BY, RT,
    input  CK_P, CK_N,
    input  PD,
    inout  VB,
    inout  LINE_P, LINE_N
);
    wire S0_P, S0_N, S1_P, S1_N, BY_P, BY_N, RT_P, RT_N, CKS_P, CKS_N;
    wire A_P, A_N, B_P, B_N, M_P, M_N, Q_P, Q_N, R_P, R_N, P_P, P_N;

    // CMOS selects to CML select level
    udsel_cmos2cml u_cs0 (.A(S0), .Z_P(S0_P), .Z_N(S0_N), .VB(VB), .PD(PD));
    udsel_cmos2cml u_cs1 (.A(S1), .Z_P(S1_P), .Z_N(S1_N), .VB(VB), .PD(PD));
    udsel_cmos2cml u_cby (.A(BY), .Z_P(BY_P), .Z_N(BY_N), .VB(VB), .PD(PD));
    udsel_cmos2cml u_crt (.A(RT), .Z_P(RT_P), .Z_N(RT_N), .VB(VB), .PD(PD));

    // clock: data level to select level
    udsel_ef_x1 u_efck (.A_P(CK_P), .A_N(CK_N), .Z_P(CKS_P), .Z_N(CKS_N), .VB(VB), .PD(PD));

    // 4:1 mux tree
    udsel_mux2_x1 u_m01 (.D0_P(D0_P), .D0_N(D0_N), .D1_P(D1_P), .D1_N(D1_N),
                         .S_P(S0_P), .S_N(S0_N), .Z_P(A_P), .Z_N(A_N), .VB(VB), .PD(PD));
    udsel_mux2_x1 u_m23 (.D0_P(D2_P), .D0_N(D2_N), .D1_P(D3_P), .D1_N(D3_N),
                         .S_P(S0_P), .S_N(S0_N), .Z_P(B_P), .Z_N(B_N), .VB(VB), .PD(PD));
    udsel_mux2_x2 u_m   (.D0_P(A_P), .D0_N(A_N), .D1_P(B_P), .D1_N(B_N),
                         .S_P(S1_P), .S_N(S1_N), .Z_P(M_P), .Z_N(M_N), .VB(VB), .PD(PD));

    // retiming: half-cycle latch (clock swapped) and the retiming mux
    udsel_latch_x1 u_lat (.D_P(M_P), .D_N(M_N), .CK_P(CKS_N), .CK_N(CKS_P),
                          .Q_P(Q_P), .Q_N(Q_N), .VB(VB), .PD(PD));
    udsel_mux2l_x1 u_ml  (.D0_P(M_P), .D0_N(M_N), .D1_P(Q_P), .D1_N(Q_N),
                          .S_P(BY_P), .S_N(BY_N), .CK_P(CKS_P), .CK_N(CKS_N),
                          .Z_P(R_P), .Z_N(R_N), .VB(VB), .PD(PD));

    // pre-driver: retimed or direct
    udsel_mux2_x4 u_pre (.D0_P(R_P), .D0_N(R_N), .D1_P(M_P), .D1_N(M_N),
                         .S_P(RT_P), .S_N(RT_N), .Z_P(P_P), .Z_N(P_N), .VB(VB), .PD(PD));

    // two line drivers on one line, and its terminations
    udsel_drv_x2 u_drv2 (.A_P(P_P), .A_N(P_N), .Z_P(LINE_P), .Z_N(LINE_N), .VB(VB), .PD(PD));
    udsel_drv_x4 u_drv4 (.A_P(P_P), .A_N(P_N), .Z_P(LINE_P), .Z_N(LINE_N), .VB(VB), .PD(PD));
    udsel_term50  u_t50  (.Z_P(LINE_P), .Z_N(LINE_N), .PD(PD));
    udsel_term100 u_t100 (.Z_P(LINE_P), .Z_N(LINE_N), .PD(PD));

    // physical cells: per row one tap (left end) and one guard (right end), decaps anywhere
    udsel_tap   u_tap0 ();
    udsel_tap   u_tap1 ();
    udsel_tap   u_tap2 ();
    udsel_tap   u_tap3 ();
    udsel_tap   u_tap4 ();
    udsel_tap   u_tap5 ();
    udsel_tap   u_tap6 ();
    udsel_tap   u_tap7 ();
    udsel_guard u_guard0 ();
    udsel_guard u_guard1 ();
    udsel_guard u_guard2 ();
    udsel_guard u_guard3 ();
    udsel_guard u_guard4 ();
    udsel_guard u_guard5 ();
    udsel_guard u_guard6 ();
    udsel_guard u_guard7 ();
    udsel_decap u_dcap0 ();
    udsel_decap u_dcap1 ();
    udsel_decap u_dcap2 ();
    udsel_decap u_dcap3 ();
endmodule
