// Serapha3 model run: DC, DC step or sine input, bitstream as read on DOUT
`timescale 1ns / 1ps

module serapha3_run_tb;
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

    parameter real level = 0.0;
    parameter real amplitude = 0.0;
    parameter real frequency = 100.0;
    parameter real level_after = 0.0;
    parameter integer step_at = -1;
    parameter integer samples = 256;
    parameter integer skipped = 0;
    parameter integer states_kept = 256;

    localparam real fs = 100.0e3;
    localparam real pi = 3.14159265358979;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real u = level;
    real dc = level;
    logic dout;
    logic sclk;
    integer n;
    integer file;
    integer states;
    real x3_held;
    real x1_held;

    serapha3_model #(
        .cs1(cs1), .cf1(cf1), .cs2(cs2), .cf2(cf2), .cs3(cs3), .cf3(cf3), .cp(cp),
        .vref(vref), .ota_gain(ota_gain), .ota_ugbw(ota_ugbw), .ota_slew(ota_slew),
        .output_range(output_range),
        .t_phase1(t_phase1), .t_phase2(t_phase2), .t_phase3(t_phase3),
        .t_gap1(t_gap1), .t_gap2(t_gap2), .t_gap3(t_gap3),
        .white_vrms(white_vrms), .flicker_v2(flicker_v2), .temperature(temperature),
        .comparator_offset(comparator_offset), .reset_decision(reset_decision),
        .fs(fs), .seed(seed)
    ) dut (.clk(clk), .rst_n(rst_n), .u(u), .dout(dout), .sclk(sclk));

    // 300 kHz, three clocks a sample
    always #1666.667 clk = ~clk;

    // Reset is released in the middle of phase 3, and period 0 is the first
    // full period after it. DOUT and the input change in the middle of
    // phase 1, and each state is read 100 ns before its phase ends.
    initial begin
        file = $fopen("bits.txt", "w");
        states = $fopen("states.txt", "w");
        $fdisplay(states, "n d x1 x2 x3 clipped");
        repeat (24) @(posedge clk);
        wait (dut.phase == 3);
        #1666 rst_n = 1'b1;
        for (n = -skipped; n < samples; n++) begin
            @(posedge clk);
            #1666;
            if (step_at >= 0 && n >= step_at)
                dc = level_after;
            u = dc + amplitude * $sin(2.0 * pi * frequency * (n + skipped) / fs);
            if (n >= 0)
                $fdisplay(file, "%0d", dout === 1'b1 ? 1 : (dout === 1'b0 ? -1 : 0));
            #1567 x3_held = dut.x3;
            @(posedge clk);
            #3233 x1_held = dut.x1;
            @(posedge clk);
            #3233;
            if (n >= 0 && n < states_kept)
                $fdisplay(states, "%0d %0d %.17g %.17g %.17g %0d", n, dout === 1'b1 ? 1 : -1,
                          x1_held, dut.x2, x3_held, dut.clipped);
        end
        $fclose(file);
        $fclose(states);
        $finish;
    end
endmodule
