// Serapha3 model from reset at a grid of DC inputs, one copy a level
`timescale 1ns / 1ps

module serapha3_range_tb;
    parameter real cs1 = 0.75e-12;
    parameter real cf1 = 3.0e-12;
    parameter real cs2 = 0.125e-12;
    parameter real cf2 = 1.0e-12;
    parameter real cs3 = 0.25e-12;
    parameter real cf3 = 0.5e-12;
    parameter real cp = 0.0;
    parameter real vref = 0.6;
    parameter real ota_gain = 1.0e300;
    parameter real ota_ugbw = 1.0e300;
    parameter real ota_slew = 1.0e300;
    parameter real output_range = 1.0e300;
    parameter real t_phase1 = 3.318e-6;
    parameter real t_phase2 = 3.318e-6;
    parameter real t_phase3 = 3.318e-6;
    parameter real t_gap1 = 15.0e-9;
    parameter real t_gap2 = 15.0e-9;
    parameter real t_gap3 = 15.0e-9;
    parameter real white_vrms = 0.0;
    parameter real flicker_v2 = 0.0;
    parameter real temperature = 0.0;
    parameter real comparator_offset = 0.0;
    parameter integer reset_decision = 0;
    parameter integer seed = 1;

    // levels of step * k for k from -steps to steps
    parameter real step = 0.01;
    parameter integer steps = 90;
    parameter integer periods = 1024;
    parameter integer averaged = 512;

    localparam integer copies = 2 * steps + 1;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    integer n = -1;
    integer file;
    event report;

    always #1666.667 clk = ~clk;

    for (genvar i = 0; i < copies; i++) begin : copy
        logic dout;
        logic sclk;
        real level = step * (i - steps);
        real peak = 0.0;
        integer sum = 0;

        serapha3_model #(
            .cs1(cs1), .cf1(cf1), .cs2(cs2), .cf2(cf2), .cs3(cs3), .cf3(cf3), .cp(cp),
            .vref(vref), .ota_gain(ota_gain), .ota_ugbw(ota_ugbw), .ota_slew(ota_slew),
            .output_range(output_range),
            .t_phase1(t_phase1), .t_phase2(t_phase2), .t_phase3(t_phase3),
            .t_gap1(t_gap1), .t_gap2(t_gap2), .t_gap3(t_gap3),
            .white_vrms(white_vrms), .flicker_v2(flicker_v2), .temperature(temperature),
            .comparator_offset(comparator_offset), .reset_decision(reset_decision),
            .fs(100.0e3), .seed(seed)
        ) dut (.clk(clk), .rst_n(rst_n), .u(level), .dout(dout), .sclk(sclk));

        // largest state, each read as its phase ends
        always @(posedge clk)
            if (rst_n)
                peak = $max(peak, $max($abs(dut.x1), $max($abs(dut.x2), $abs(dut.x3))));

        // DOUT in the middle of phase 1 over the last periods
        always @(posedge sclk)
            if (n >= periods - averaged)
                #1666 sum = sum + (dout ? 1 : -1);

        always @(report)
            $fdisplay(file, "%.4f %.6f %.6f %0d", level, real'(sum) / averaged, peak, dut.clipped);
    end

    // Reset is released in the middle of phase 3, as on the model run, and
    // period 0 starts at the next SCLK edge.
    initial begin
        repeat (24) @(posedge clk);
        wait (copy[0].dut.phase == 3);
        #1666 rst_n = 1'b1;
        for (n = 0; n < periods; n++)
            @(posedge copy[0].sclk);
        #3000;
        file = $fopen("range.txt", "w");
        $fdisplay(file, "level mean peak clipped");
        -> report;
        #1;
        $fclose(file);
        $finish;
    end
endmodule
