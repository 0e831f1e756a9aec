// adder4 behavioural model

module adder4_ref (
    input  [3:0] A,
    input  [3:0] B,
    input        CI,
    output [3:0] S,
    output       CO
);
    assign {CO, S} = A + B + CI;
endmodule
