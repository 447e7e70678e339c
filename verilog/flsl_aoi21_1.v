// FLSL AND-OR-invert with two AND inputs and one OR input, functional model of both rails.
module flsl_aoi21_1 (A1, A2, B1, A1_N, A2_N, B1_N, Y, Y_N);
    input  A1;
    input  A2;
    input  B1;
    input  A1_N;
    input  A2_N;
    input  B1_N;
    output Y;
    output Y_N;

    assign Y   = ~((A1 & A2) | B1);
    assign Y_N = ~((A1_N | A2_N) & B1_N);
endmodule
