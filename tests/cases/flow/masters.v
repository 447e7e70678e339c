// Netlist case: own masters in order of first use, kit cells left out.
module masters (a, a_n, b, b_n, y);
    input a, a_n, b, b_n;
    output y;
    wire p, p_n, q, q_n;
    sg13g2_inv_1 kit (.A(a), .Y(k));
    flsl_nor2_1  first (.A(a), .A_N(a_n), .B(b), .B_N(b_n), .Y(p), .Y_N(p_n));
    flsl_inv_1   second (.A(p), .A_N(p_n), .Y(q), .Y_N(q_n));
    flsl_nor2_1  third (.A(q), .A_N(q_n), .B(b), .B_N(b_n), .Y(y), .Y_N());
endmodule
