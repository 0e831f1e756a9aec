// snarl_demo exhaustive testbench

`timescale 1ns / 1ps

module snarl_demo_tb;
    reg  [15:0] a;
    reg         carry_in;
    reg  [7:0]  request;
    reg  [7:0]  x, y;
    reg         adder_carry_in;
    wire [15:0] sum, sum_ref;
    wire        carry_out, carry_out_ref;
    wire [2:0]  index, index_ref;
    wire        valid, valid_ref;
    wire [7:0]  adder_sum, adder_sum_ref;
    wire        adder_carry_out, adder_carry_out_ref;
    integer vector, checked, mismatches;

    snarl_demo dut (.A(a), .CI(carry_in), .S(sum), .CO(carry_out),
        .R(request), .Y(index), .V(valid),
        .X8(x), .Y8(y), .C8(adder_carry_in), .S8(adder_sum), .CO8(adder_carry_out));
    snarl_demo_ref ref (.A(a), .CI(carry_in), .S(sum_ref), .CO(carry_out_ref),
        .R(request), .Y(index_ref), .V(valid_ref),
        .X8(x), .Y8(y), .C8(adder_carry_in), .S8(adder_sum_ref), .CO8(adder_carry_out_ref));

    initial begin
        checked = 0;
        mismatches = 0;
        request = 8'd0;
        x = 8'd0;
        y = 8'd0;
        adder_carry_in = 1'b0;

        // Every incrementer input
        for (vector = 0; vector < 131072; vector = vector + 1) begin
            {a, carry_in} = vector;
            #1;
            checked = checked + 1;
            if ({carry_out, sum} !== {carry_out_ref, sum_ref}) begin
                mismatches = mismatches + 1;
                if (mismatches <= 10)
                    $display("testbench: mismatch A=%h CI=%b S=%h CO=%b, expected S=%h CO=%b",
                        a, carry_in, sum, carry_out, sum_ref, carry_out_ref);
            end
            if ((vector + 1) % 32768 == 0)
                $display("testbench: incrementer %0d of 131072, %0d mismatches",
                    vector + 1, mismatches);
        end

        // Every request
        for (vector = 0; vector < 256; vector = vector + 1) begin
            request = vector;
            #1;
            checked = checked + 1;
            if ({valid, index} !== {valid_ref, index_ref}) begin
                mismatches = mismatches + 1;
                if (mismatches <= 10)
                    $display("testbench: mismatch R=%b Y=%0d V=%b, expected Y=%0d V=%b",
                        request, index, valid, index_ref, valid_ref);
            end
        end
        $display("testbench: encoder 256 of 256, %0d mismatches", mismatches);

        // Every adder input
        for (vector = 0; vector < 131072; vector = vector + 1) begin
            {x, y, adder_carry_in} = vector;
            #1;
            checked = checked + 1;
            if ({adder_carry_out, adder_sum} !== {adder_carry_out_ref, adder_sum_ref}) begin
                mismatches = mismatches + 1;
                if (mismatches <= 10)
                    $display("testbench: mismatch X8=%h Y8=%h C8=%b S8=%h CO8=%b, expected S8=%h CO8=%b",
                        x, y, adder_carry_in, adder_sum, adder_carry_out,
                        adder_sum_ref, adder_carry_out_ref);
            end
            if ((vector + 1) % 32768 == 0)
                $display("testbench: adder %0d of 131072, %0d mismatches",
                    vector + 1, mismatches);
        end

        $display("testbench: checked %0d vectors, %0d mismatches", checked, mismatches);
        $finish;
    end
endmodule
