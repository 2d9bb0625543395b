// Two three-state CML drivers on one shared differential line, plus a
// passive 100 ohm termination. Used by tests/test_verilog.py, which compiles
// it against verilog/udsel.v (or a damaged copy) and checks the printed
// "step PD_A PD_B line_P line_N" rows.
`timescale 1ns/1ps
module tb_shared_line;
`ifdef USE_POWER_PINS
    supply1 vcc;
    supply0 vss;
`endif
    reg  a_p, a_n, b_p, b_n;      // data into driver A (drv_x2) and B (drv_x4)
    reg  pd_a, pd_b;
    wire vb = 1'b1;
    wire line_p, line_n;          // the shared line

    udsel_drv_x2 drv_a (
`ifdef USE_POWER_PINS
        .VCC(vcc), .VSS(vss),
`endif
        .A_P(a_p), .A_N(a_n), .Z_P(line_p), .Z_N(line_n), .VB(vb), .PD(pd_a));
    udsel_drv_x4 drv_b (
`ifdef USE_POWER_PINS
        .VCC(vcc), .VSS(vss),
`endif
        .A_P(b_p), .A_N(b_n), .Z_P(line_p), .Z_N(line_n), .VB(vb), .PD(pd_b));
    udsel_term100 term (
`ifdef USE_POWER_PINS
        .VCC(vcc), .VSS(vss),
`endif
        .Z_P(line_p), .Z_N(line_n), .PD(1'b0));

    integer i;
    reg [5:0] vec [0:15];  // {pd_a, pd_b, a_p, a_n, b_p, b_n}
    initial begin
        // A drives, B in PD; then swapped; both in PD; both driving
        vec[0]  = 6'b01_10_01;  // A on (1), B off      -> 1
        vec[1]  = 6'b01_01_10;  // A on (0), B off      -> 0
        vec[2]  = 6'b10_10_01;  // swapped: B on (0)    -> 0
        vec[3]  = 6'b10_01_10;  // swapped: B on (1)    -> 1
        vec[4]  = 6'b11_10_01;  // both off             -> z
        vec[5]  = 6'b00_10_10;  // both on, agree (1)   -> 1
        vec[6]  = 6'b00_01_01;  // both on, agree (0)   -> 0
        vec[7]  = 6'b00_10_01;  // both on, fight       -> x
        vec[8]  = 6'b01_00_01;  // A on, invalid input  -> x
        vec[9]  = 6'b10_10_11;  // B on, invalid input  -> x
        vec[10] = 6'b01_10_11;  // A on (1), B off with invalid input -> 1
        vec[11] = 6'b10_11_01;  // B on (0), A off with invalid input -> 0
        vec[12] = 6'bx1_10_01;  // A PD unknown         -> x
        vec[13] = 6'b1x_10_01;  // B PD unknown         -> x
        vec[14] = 6'b01_10_01;  // back to A (1)        -> 1
        vec[15] = 6'b10_10_01;  // back to B (0)        -> 0
        for (i = 0; i < 16; i = i + 1) begin
            {pd_a, pd_b, a_p, a_n, b_p, b_n} = vec[i];
            #1;
            $display("%0d %b %b %b %b", i, pd_a, pd_b, line_p, line_n);
        end
        $finish;
    end
endmodule
