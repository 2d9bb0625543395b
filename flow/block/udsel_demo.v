// udsel_demo: the Udsel demonstrator block, a structural netlist of Udsel cells only.
// It instantiates every cell of the library (udsel.cells.library.ALL) at least once.
//
// This file is the one place that decides which cells the block flow uses: udsel/flow/block.py
// reads the cell list (for building, LEF, merge and LVS) from the module names instantiated here,
// and flow/block/flow.tcl takes the number of rows from the number of udsel_tap instances
// (one udsel_tap at the left end and one udsel_guard at the right end of every row).
//
//   S0, S1, BY, RT (CMOS) --udsel_cmos2cml--> select-level differential selects
//   CK_P/CK_N (data level) --udsel_ef_x1--> CKL (select level, latch clock, phases swapped)
//   CK_P/CK_N (data level) --udsel_ef_x2--> CKS (select level, retiming-mux clock)
//   D0..D3 --[u_m01, u_m23: mux2_x1 on S0]--> A, B --[u_m: mux2_x2 on S1]--> M   (4:1 tree)
//   D0..D3 --[u_m4: mux4_x1 on S0, S1]--> N                 (4:1 in one cell, the direct path)
//   N --[u_latn: latch_x2 on CKS]--> NQ               (the direct path retimed, at 4 mA)
//   M --[u_lat: latch_x1, opposite clock phase]--> Q
//   M, Q --[u_ml: mux2l_x1 on BY, retimed on CKS]--> R
//   R, NQ --[u_pre: mux2_x4 on RT]--> P     (RT high: direct path NQ; x4: it drives both drivers)
//   P --[u_drv2: drv_x2] + [u_drv4: drv_x4]--> LINE_P/LINE_N (one shared differential line)
//   LINE: udsel_term50 (2 x 50 ohm to VCC, source end) and udsel_term100 (100 ohm across)
//   NQ --[u_dff: dff_x1 on CKL]--> FQ, CKS --[u_div: div2_x1]--> DV (the serialiser's
//   flip-flop and divider, specification §8.4; their outputs end here)
//
// Two clock followers: each clocked cell gets its own emitter follower (data level -> select
// level, the level a latch/mux2l CK needs), so the latch's and the retiming mux's clock nets
// stay short and separate; the latch takes CKL with its phases swapped (half-cycle latch).
// udsel_ef_x2 (4 mA tails) clocks the retiming mux, the last clocked stage before the line.
//
// Bias: two tail-bias nets, each with exactly one source.
// * VB  from u_bias (udsel_bias): a fixed ~2 mA reference (MP1 + R1 into the tail replica Q1).
//   It biases the select converters (cmos2cml), the clock followers (ef_x1, ef_x2) and the
//   line drivers (drv_x2, drv_x4), whose currents go into the selects, followers and the
//   line terminations.
// * VBR from u_rep (udsel_replica): a regulated VB such that one Nx=1 tail makes 0.36 V on a
//   180 ohm load (feedback pair Q2/Q3 against VREF = VCC - 0.36 V). It biases the data-path
//   logic whose output swing is its own tail current on its own rppd load: mux2_x1, mux2_x2,
//   mux4_x1, latch_x1, latch_x2, mux2l_x1, mux2_x4, dff_x1, div2_x1.
// udsel_bias and udsel_replica are both VB *sources* (bias: Q1 a diode from VB; replica: Q1's
// collector/base driven by the follower Q4 of its regulation loop), and neither has a reference
// input, so one cannot serve as the reference of the other; tied together, two diode-connected
// references would fight over one node. Hence two nets. Every VB-using cell carries a full-width
// Metal3 VB trunk that joins its neighbour's when cells abut; flow.tcl therefore pads the cells
// of the smaller bias net (VBR) by one site on each side and stops if any two abutting cells
// have different bias nets (LVS checks the two nets). Both sources power down with PD, together
// with every cell they feed (docs/supply.md, system rules).
//
// VCC/VSS are not written here: every cell's VCC/VSS join the block's VCC/VSS (global_connect
// in the flow, implicit in the LVS reference netlist).
module udsel_demo (
    input  D0_P, D0_N, D1_P, D1_N, D2_P, D2_N, D3_P, D3_N,
    input  S0, S1, BY, RT,
    input  CK_P, CK_N,
    input  PD,
    inout  LINE_P, LINE_N
);
    wire VB, VBR;
    wire S0_P, S0_N, S1_P, S1_N, BY_P, BY_N, RT_P, RT_N, CKS_P, CKS_N, CKL_P, CKL_N;
    wire A_P, A_N, B_P, B_N, M_P, M_N, N_P, N_N, Q_P, Q_N, R_P, R_N, P_P, P_N, NQ_P, NQ_N;

    // tail bias: fixed-current VB and swing-regulated VBR
    udsel_bias    u_bias (.VB(VB), .PD(PD));
    udsel_replica u_rep  (.VB(VBR), .PD(PD));

    // CMOS selects to CML select level
    udsel_cmos2cml u_cs0 (.A(S0), .Z_P(S0_P), .Z_N(S0_N), .VB(VB), .PD(PD));
    udsel_cmos2cml u_cs1 (.A(S1), .Z_P(S1_P), .Z_N(S1_N), .VB(VB), .PD(PD));
    udsel_cmos2cml u_cby (.A(BY), .Z_P(BY_P), .Z_N(BY_N), .VB(VB), .PD(PD));
    udsel_cmos2cml u_crt (.A(RT), .Z_P(RT_P), .Z_N(RT_N), .VB(VB), .PD(PD));

    // clock: data level to select level, one follower per clocked cell
    udsel_ef_x1 u_efl (.A_P(CK_P), .A_N(CK_N), .Z_P(CKL_P), .Z_N(CKL_N), .VB(VB), .PD(PD));
    udsel_ef_x2 u_efs (.A_P(CK_P), .A_N(CK_N), .Z_P(CKS_P), .Z_N(CKS_N), .VB(VB), .PD(PD));

    // 4:1 mux tree (retimed path)
    udsel_mux2_x1 u_m01 (.D0_P(D0_P), .D0_N(D0_N), .D1_P(D1_P), .D1_N(D1_N),
                         .S_P(S0_P), .S_N(S0_N), .Z_P(A_P), .Z_N(A_N), .VB(VBR), .PD(PD));
    udsel_mux2_x1 u_m23 (.D0_P(D2_P), .D0_N(D2_N), .D1_P(D3_P), .D1_N(D3_N),
                         .S_P(S0_P), .S_N(S0_N), .Z_P(B_P), .Z_N(B_N), .VB(VBR), .PD(PD));
    udsel_mux2_x2 u_m   (.D0_P(A_P), .D0_N(A_N), .D1_P(B_P), .D1_N(B_N),
                         .S_P(S1_P), .S_N(S1_N), .Z_P(M_P), .Z_N(M_N), .VB(VBR), .PD(PD));

    // 4:1 in one cell (direct path): the same selection as the tree
    udsel_mux4_x1 u_m4  (.D0_P(D0_P), .D0_N(D0_N), .D1_P(D1_P), .D1_N(D1_N),
                         .D2_P(D2_P), .D2_N(D2_N), .D3_P(D3_P), .D3_N(D3_N),
                         .S0_P(S0_P), .S0_N(S0_N), .S1_P(S1_P), .S1_N(S1_N),
                         .Z_P(N_P), .Z_N(N_N), .VB(VBR), .PD(PD));

    // retiming: half-cycle latch (clock swapped) and the retiming mux
    udsel_latch_x1 u_lat (.D_P(M_P), .D_N(M_N), .CK_P(CKL_N), .CK_N(CKL_P),
                          .Q_P(Q_P), .Q_N(Q_N), .VB(VBR), .PD(PD));
    udsel_mux2l_x1 u_ml  (.D0_P(M_P), .D0_N(M_N), .D1_P(Q_P), .D1_N(Q_N),
                          .S_P(BY_P), .S_N(BY_N), .CK_P(CKS_P), .CK_N(CKS_N),
                          .Z_P(R_P), .Z_N(R_N), .VB(VBR), .PD(PD));

    // the direct path retimed by the 4 mA latch on the retiming clock
    udsel_latch_x2 u_latn (.D_P(N_P), .D_N(N_N), .CK_P(CKS_P), .CK_N(CKS_N),
                           .Q_P(NQ_P), .Q_N(NQ_N), .VB(VBR), .PD(PD));

    // pre-driver: retimed tree path or retimed direct path
    udsel_mux2_x4 u_pre (.D0_P(R_P), .D0_N(R_N), .D1_P(NQ_P), .D1_N(NQ_N),
                         .S_P(RT_P), .S_N(RT_N), .Z_P(P_P), .Z_N(P_N), .VB(VBR), .PD(PD));

    // the flip-flop retimes the direct path once more on the latch clock; the divider
    // halves the retiming clock (specification §8.4: the serialiser's select clocks)
    wire FQ_P, FQ_N, DV_P, DV_N;
    udsel_dff_x1  u_dff (.D_P(NQ_P), .D_N(NQ_N), .CK_P(CKL_P), .CK_N(CKL_N),
                         .Q_P(FQ_P), .Q_N(FQ_N), .VB(VBR), .PD(PD));
    udsel_div2_x1 u_div (.CK_P(CKS_P), .CK_N(CKS_N), .Q_P(DV_P), .Q_N(DV_N), .VB(VBR), .PD(PD));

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
    udsel_tap   u_tap8 ();
    udsel_tap   u_tap9 ();
    udsel_guard u_guard0 ();
    udsel_guard u_guard1 ();
    udsel_guard u_guard2 ();
    udsel_guard u_guard3 ();
    udsel_guard u_guard4 ();
    udsel_guard u_guard5 ();
    udsel_guard u_guard6 ();
    udsel_guard u_guard7 ();
    udsel_guard u_guard8 ();
    udsel_guard u_guard9 ();
    udsel_decap u_dcap0 ();
    udsel_decap u_dcap1 ();
    udsel_decap u_dcap2 ();
    udsel_decap u_dcap3 ();
endmodule
