// Modulator model run: DC or sine input, bitstream as read on DOUT
`timescale 1ns / 1ps

module serapha_run_tb;
    parameter real cs1 = 0.75e-12;
    parameter real cf1 = 3.0e-12;
    parameter real cs2 = 0.125e-12;
    parameter real cf2 = 1.0e-12;
    parameter real cp = 0.0;
    parameter real vref = 0.6;
    parameter real ota_gain = 1.0e300;
    parameter real ota_ugbw = 1.0e300;
    parameter real ota_slew = 1.0e300;
    parameter real t_phase1 = 4.985e-6;
    parameter real t_phase2 = 4.985e-6;
    parameter real t_gap1 = 15.0e-9;
    parameter real t_gap2 = 15.0e-9;
    parameter real white_vrms = 0.0;
    parameter real flicker_v2 = 0.0;
    parameter real temperature = 0.0;
    parameter real comparator_offset = 0.0;
    parameter integer reset_decision = 0;
    parameter integer seed = 1;

    parameter real level = 0.0;
    parameter real amplitude = 0.0;
    parameter real frequency = 100.0;
    parameter integer samples = 256;
    parameter integer skipped = 0;
    parameter integer states_kept = 256;

    localparam real fs = 100.0e3;
    localparam real pi = 3.14159265358979;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real u = level;
    logic dout;
    integer n;
    integer file;
    integer states;
    real x2_held;

    serapha_model #(
        .cs1(cs1), .cf1(cf1), .cs2(cs2), .cf2(cf2), .cp(cp), .vref(vref),
        .ota_gain(ota_gain), .ota_ugbw(ota_ugbw), .ota_slew(ota_slew),
        .t_phase1(t_phase1), .t_phase2(t_phase2), .t_gap1(t_gap1), .t_gap2(t_gap2),
        .white_vrms(white_vrms), .flicker_v2(flicker_v2), .temperature(temperature),
        .comparator_offset(comparator_offset), .reset_decision(reset_decision),
        .fs(fs), .seed(seed)
    ) dut (.clk(clk), .rst_n(rst_n), .u(u), .dout(dout));

    // 100 kHz, clk high is phase 1
    always #5000 clk = ~clk;

    // Reset is released in the middle of phase 2, and period 0 is the first
    // full period after it, as on the transistor loop bench. DOUT is read in
    // the middle of phase 1, x2 100 ns before phase 1 ends and x1 100 ns
    // before phase 2 ends.
    initial begin
        file = $fopen("bits.txt", "w");
        states = $fopen("states.txt", "w");
        $fdisplay(states, "n d x1 x2");
        repeat (8) @(posedge clk);
        @(negedge clk);
        #2500 rst_n = 1'b1;
        for (n = -skipped; n < samples; n++) begin
            @(posedge clk);
            u = level + amplitude * $sin(2.0 * pi * frequency * (n + skipped) / fs);
            #2500;
            if (n >= 0)
                $fdisplay(file, "%0d", dout === 1'b1 ? 1 : (dout === 1'b0 ? -1 : 0));
            #2400 x2_held = dut.x2;
            #5000;
            if (n >= 0 && n < states_kept)
                $fdisplay(states, "%0d %0d %.17g %.17g", n, dout === 1'b1 ? 1 : -1, dut.x1, x2_held);
        end
        $fclose(file);
        $fclose(states);
        $finish;
    end
endmodule
