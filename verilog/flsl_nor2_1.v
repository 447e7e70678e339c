// FLSL two-input NOR, functional model of both rails.
module flsl_nor2_1 (A, B, A_N, B_N, Y, Y_N);
    input  A;
    input  B;
    input  A_N;
    input  B_N;
    output Y;
    output Y_N;

    assign Y   = ~(A | B);
    assign Y_N = ~(A_N & B_N);
endmodule
