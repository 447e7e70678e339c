// Netlist case: kit cells alone.
module kit_only (a, y);
    input a;
    output y;
    sg13g2_inv_1 only (.A(a), .Y(y));
endmodule
