// Input port d reaches no gate
module top (a, b, c, d, y);
    input a, b, c, d;
    output y;
    wire n;
    snarl__inv_1 first (.A(a), .Y(n));
    snarl__a21oi_1 second (.A1(n), .A2(b), .B1(c), .Y(y));
endmodule
