// Serapha3 loop filter driven open at the comparator by a bit sequence
`timescale 1ns / 1ps

module serapha3_filter_tb;
    parameter integer periods = 200;
    parameter integer flipped = 7;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic y_a = 1'b0;
    logic y_b = 1'b0;
    logic d_a, d_b, sclk_a, sclk_b, strobe_a, strobe_b;
    integer phase_a, phase_b, clipped_a, clipped_b;
    real x1_a, x2_a, x3_a, x1_b, x2_b, x3_b;
    logic [15:0] lfsr = 16'hace1;
    integer n;
    integer file;

    // two copies, the second with one decision flipped
    serapha3_filter filter_a (.clk(clk), .rst_n(rst_n), .u(0.0), .y(y_a), .d(d_a), .sclk(sclk_a),
        .strobe(strobe_a), .phase(phase_a), .x1(x1_a), .x2(x2_a), .x3(x3_a), .clipped(clipped_a));
    serapha3_filter filter_b (.clk(clk), .rst_n(rst_n), .u(0.0), .y(y_b), .d(d_b), .sclk(sclk_b),
        .strobe(strobe_b), .phase(phase_b), .x1(x1_b), .x2(x2_b), .x3(x3_b), .clipped(clipped_b));

    always #1666.667 clk = ~clk;

    // Row n holds x3 as the strobe of period n rises and the decision taken
    // there. Reset is released in the middle of phase 3.
    initial begin
        file = $fopen("filter_response.txt", "w");
        $fdisplay(file, "n y_a y_b x3_a x3_b");
        repeat (6) @(posedge clk);
        wait (phase_a == 3);
        $fdisplay(file, "-1 %0d %0d %.17g %.17g", y_a ? 1 : -1, y_b ? 1 : -1, x3_a, x3_b);
        #1666 rst_n = 1'b1;

        for (n = 0; n < periods; n++) begin
            @(posedge strobe_a);
            lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
            y_a = lfsr[0];
            y_b = (n == flipped) ? ~lfsr[0] : lfsr[0];
            $fdisplay(file, "%0d %0d %0d %.17g %.17g", n, y_a ? 1 : -1, y_b ? 1 : -1, x3_a, x3_b);
        end
        $fclose(file);
        $finish;
    end
endmodule
