// Loop filter driven open at the comparator by a bit sequence
`timescale 1ns / 1ps

module serapha_filter_tb;
    parameter integer periods = 200;
    parameter integer flipped = 7;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic y_a = 1'b0;
    logic y_b = 1'b0;
    logic d_a, d_b;
    real x1_a, x2_a, x1_b, x2_b;
    logic [15:0] lfsr = 16'hace1;
    integer n;
    integer file;

    // two copies, the second with one decision flipped
    serapha_filter filter_a (.clk(clk), .rst_n(rst_n), .u(0.0), .y(y_a), .d(d_a), .x1(x1_a), .x2(x2_a));
    serapha_filter filter_b (.clk(clk), .rst_n(rst_n), .u(0.0), .y(y_b), .d(d_b), .x1(x1_b), .x2(x2_b));

    always #5000 clk = ~clk;

    initial begin
        file = $fopen("filter_response.txt", "w");
        $fdisplay(file, "n y_a y_b x2_a x2_b");
        repeat (2) @(negedge clk);
        $fdisplay(file, "-1 %0d %0d %.17g %.17g", y_a ? 1 : -1, y_b ? 1 : -1, x2_a, x2_b);
        #2500 rst_n = 1'b1;

        // period n: x2 after phase 1, then decision y[n] as phase 1 ends
        for (n = 0; n < periods; n++) begin
            @(posedge clk);
            #2500;
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            @(negedge clk);
            y_a = lfsr[0];
            y_b = (n == flipped) ? ~lfsr[0] : lfsr[0];
            $fdisplay(file, "%0d %0d %0d %.17g %.17g", n, y_a ? 1 : -1, y_b ? 1 : -1, x2_a, x2_b);
        end
        $fclose(file);
        $finish;
    end
endmodule
