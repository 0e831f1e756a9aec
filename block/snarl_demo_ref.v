// snarl_demo behavioural model

module snarl_demo_ref (
    input  [15:0] A,
    input         CI,
    input  [7:0]  R,
    input  [7:0]  X8,
    input  [7:0]  Y8,
    input         C8,
    output [15:0] S,
    output        CO,
    output reg [2:0] Y,
    output        V,
    output [7:0]  S8,
    output        CO8
);
    assign {CO, S} = A + CI;
    assign V = |R;
    assign {CO8, S8} = X8 + Y8 + C8;

    integer index;
    always @* begin
        Y = 3'd0;
        for (index = 0; index < 8; index = index + 1)
            if (R[index])
                Y = index[2:0];
    end
endmodule
