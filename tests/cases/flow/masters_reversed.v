// Netlist case: the masters of masters.v met in the other order.
module masters_reversed (a, a_n, b, b_n, y);
    input a, a_n, b, b_n;
    output y;
    wire p, p_n;
    flsl_inv_1   first (.A(a), .A_N(a_n), .Y(p), .Y_N(p_n));
    flsl_nor2_1  second (.A(p), .A_N(p_n), .B(b), .B_N(b_n), .Y(y), .Y_N());
endmodule
