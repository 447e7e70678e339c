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
    wire p0, p0_n, p1, p1_n, p2, p2_n;
    wire q0, q0_n, q1, q1_n, q2, q2_n, q3, q3_n;
    wire z, z_n;

    // CLOCK
    sg13g2_inv_1 clk_inv0 (.A(clk), .Y(clk_n));
    sg13g2_inv_2 clk_inv1 (.A(clk_n), .Y(clk_buf));

    // INPUT REGISTERS
    sg13g2_dfrbp_1 reg_a (.CLK(clk_buf), .RESET_B(rst_n), .D(in_a), .Q(a), .Q_N(a_n));
    sg13g2_dfrbp_1 reg_b (.CLK(clk_buf), .RESET_B(rst_n), .D(in_b), .Q(b), .Q_N(b_n));
    sg13g2_dfrbp_1 reg_c (.CLK(clk_buf), .RESET_B(rst_n), .D(in_c), .Q(c), .Q_N(c_n));

    // CHAIN X, ~(a & b | c)
    flsl_nand2_1 x_nand (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(p0), .Y_N(p0_n));
    flsl_inv_1   x_inv  (.A(p0), .A_N(p0_n), .Y(p1), .Y_N(p1_n));
    flsl_nor2_1  x_nor  (.A(p1), .A_N(p1_n), .B(c), .B_N(c_n), .Y(p2), .Y_N(p2_n));

    // CHAIN Y, a & (b | c)
    flsl_nor2_1  y_nor  (.A(b), .A_N(b_n), .B(c), .B_N(c_n), .Y(q0), .Y_N(q0_n));
    flsl_inv_1   y_inv0 (.A(q0), .A_N(q0_n), .Y(q1), .Y_N(q1_n));
    flsl_nand2_1 y_nand (.A(q1), .A_N(q1_n), .B(a), .B_N(a_n), .Y(q2), .Y_N(q2_n));
    flsl_inv_1   y_inv1 (.A(q2), .A_N(q2_n), .Y(q3), .Y_N(q3_n));

    // CHAIN Z, NAND of X and Y
    // z_n has no load. It is the one rail of the block that ends in no register.
    flsl_nand2_1 z_nand (.A(p2), .A_N(p2_n), .B(q3), .B_N(q3_n), .Y(z), .Y_N(z_n));

    // OUTPUT REGISTERS
    sg13g2_dfrbp_1 reg_x (.CLK(clk_buf), .RESET_B(rst_n), .D(p2), .Q(out_x), .Q_N());
    sg13g2_dfrbp_1 reg_y (.CLK(clk_buf), .RESET_B(rst_n), .D(q3), .Q(out_y), .Q_N());
    sg13g2_dfrbp_1 reg_z (.CLK(clk_buf), .RESET_B(rst_n), .D(z), .Q(out_z), .Q_N());
endmodule
