// Routed test block: kit registers around short chains of every FLSL row cell.
module celltest (clk, rst_n, in_a, in_b, in_c, out_x, out_y, out_z, VDD, VSS);
    input  clk;
    input  rst_n;
    input  in_a;
    input  in_b;
    input  in_c;
    output out_x;
    output out_y;
    output out_z;
    inout  VDD;
    inout  VSS;

    wire clk_n, clk_buf;
    wire a, a_n, b, b_n, c, c_n;
    wire p0, p0_n, p1, p1_n, p2, p2_n, p3, p3_n, p4, p4_n;
    wire q0, q0_n, q1, q1_n, q2, q2_n, q3, q3_n, q4, q4_n, q5, q5_n;
    wire z, z_n;

    // CLOCK
    sg13g2_inv_1 clk_inv0 (.A(clk), .Y(clk_n));
    sg13g2_inv_2 clk_inv1 (.A(clk_n), .Y(clk_buf));

    // INPUT REGISTERS
    sg13g2_dfrbp_1 reg_a (.CLK(clk_buf), .RESET_B(rst_n), .D(in_a), .Q(a), .Q_N(a_n));
    sg13g2_dfrbp_1 reg_b (.CLK(clk_buf), .RESET_B(rst_n), .D(in_b), .Q(b), .Q_N(b_n));
    sg13g2_dfrbp_1 reg_c (.CLK(clk_buf), .RESET_B(rst_n), .D(in_c), .Q(c), .Q_N(c_n));

    // CHAIN X, ~(a & b | c)
    // Both AOI stages take terms that the chain already holds, so its function is kept.
    flsl_nand2_1 x_nand (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(p0), .Y_N(p0_n));
    flsl_inv_1   x_inv  (.A(p0), .A_N(p0_n), .Y(p1), .Y_N(p1_n));
    flsl_aoi21_1 x_aoi0 (.A1(p1), .A1_N(p1_n), .A2(a), .A2_N(a_n), .B1(c), .B1_N(c_n), .Y(p2), .Y_N(p2_n));
    flsl_nor2_1  x_nor  (.A(p2_n), .A_N(p2), .B(c), .B_N(c_n), .Y(p3), .Y_N(p3_n));
    flsl_aoi21_1 x_aoi1 (.A1(p1), .A1_N(p1_n), .A2(p3_n), .A2_N(p3), .B1(c), .B1_N(c_n), .Y(p4), .Y_N(p4_n));

    // CHAIN Y, a & (b | c)
    // Both OAI stages take terms that the chain already holds, so its function is kept.
    flsl_nor2_1  y_nor  (.A(b), .A_N(b_n), .B(c), .B_N(c_n), .Y(q0), .Y_N(q0_n));
    flsl_inv_1   y_inv0 (.A(q0), .A_N(q0_n), .Y(q1), .Y_N(q1_n));
    flsl_oai21_1 y_oai0 (.A1(q1), .A1_N(q1_n), .A2(b), .A2_N(b_n), .B1(a), .B1_N(a_n), .Y(q2), .Y_N(q2_n));
    flsl_nand2_1 y_nand (.A(q2_n), .A_N(q2), .B(a), .B_N(a_n), .Y(q3), .Y_N(q3_n));
    flsl_inv_1   y_inv1 (.A(q3), .A_N(q3_n), .Y(q4), .Y_N(q4_n));
    flsl_oai21_1 y_oai1 (.A1(a_n), .A1_N(a), .A2(q0), .A2_N(q0_n), .B1(q4_n), .B1_N(q4), .Y(q5), .Y_N(q5_n));

    // CHAIN Z, NAND of X and Y
    // z_n has no load. It is the one rail of the block that ends in no register.
    flsl_nand2_1 z_nand (.A(p4), .A_N(p4_n), .B(q5), .B_N(q5_n), .Y(z), .Y_N(z_n));

    // OUTPUT REGISTERS
    sg13g2_dfrbp_1 reg_x (.CLK(clk_buf), .RESET_B(rst_n), .D(p4), .Q(out_x), .Q_N());
    sg13g2_dfrbp_1 reg_y (.CLK(clk_buf), .RESET_B(rst_n), .D(q5), .Q(out_y), .Q_N());
    sg13g2_dfrbp_1 reg_z (.CLK(clk_buf), .RESET_B(rst_n), .D(z), .Q(out_z), .Q_N());
endmodule
