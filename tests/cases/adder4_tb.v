// adder4 exhaustive testbench

`timescale 1ns / 1ps

module adder4_tb;
    reg  [3:0] a, b;
    reg        carry_in;
    wire [3:0] sum, sum_ref;
    wire       carry_out, carry_out_ref;
    integer vector, checked, mismatches;

    adder4 dut (.A(a), .B(b), .CI(carry_in), .S(sum), .CO(carry_out));
    adder4_ref ref (.A(a), .B(b), .CI(carry_in), .S(sum_ref), .CO(carry_out_ref));

    initial begin
        checked = 0;
        mismatches = 0;

        // Every operand pair with each carry in
        for (vector = 0; vector < 512; vector = vector + 1) begin
            {a, b, carry_in} = vector;
            #1;
            checked = checked + 1;
            if ({carry_out, sum} !== {carry_out_ref, sum_ref}) begin
                mismatches = mismatches + 1;
                if (mismatches <= 10)
                    $display("testbench: mismatch A=%h B=%h CI=%b S=%h CO=%b, expected S=%h CO=%b",
                        a, b, carry_in, sum, carry_out, sum_ref, carry_out_ref);
            end
            if ((vector + 1) % 128 == 0)
                $display("testbench: adder %0d of 512, %0d mismatches", vector + 1, mismatches);
        end

        $display("testbench: checked %0d vectors, %0d mismatches", checked, mismatches);
        $finish;
    end
endmodule
