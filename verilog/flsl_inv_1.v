// FLSL inverter, functional model of both rails.
module flsl_inv_1 (A, A_N, Y, Y_N);
    input  A;
    input  A_N;
    output Y;
    output Y_N;

    assign Y   = ~A;
    assign Y_N = ~A_N;
endmodule
