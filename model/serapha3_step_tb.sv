// Serapha3 model stepped from recorded transistor states
`timescale 1ns / 1ps

// Runs serapha3_filter over the periods of a transistor record (given.txt,
// one line of d x1 x2 x3 u a period, in units of the reference) and writes
// the model's level, states and decision of every period to steps.txt. With
// step set, each period starts from the record's previous period: its x1, x2
// and x3, its level, and the OTA output at x2, where the transistors' phase 3
// left it. Without it, only period 0 is taken from the record and the model
// then runs free on its own decisions.
module serapha3_step_tb;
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

    parameter integer periods = 256;
    parameter integer step = 1;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    real u = 0.0;
    logic y = 1'b0;
    logic d;
    logic sclk;
    logic strobe;
    integer phase;
    integer clipped;
    real x1;
    real x2;
    real x3;

    integer d_given [0:periods-1];
    real x1_given [0:periods-1];
    real x2_given [0:periods-1];
    real x3_given [0:periods-1];
    real u_given [0:periods-1];
    integer n;
    integer given;
    integer steps;
    integer fields;
    integer level;
    integer decision;

    serapha3_filter #(
        .cs1(cs1), .cf1(cf1), .cs2(cs2), .cf2(cf2), .cs3(cs3), .cf3(cf3), .cp(cp),
        .vref(vref), .ota_gain(ota_gain), .ota_ugbw(ota_ugbw), .ota_slew(ota_slew),
        .output_range(output_range),
        .t_phase1(t_phase1), .t_phase2(t_phase2), .t_phase3(t_phase3),
        .t_gap1(t_gap1), .t_gap2(t_gap2), .t_gap3(t_gap3),
        .white_vrms(white_vrms), .flicker_v2(flicker_v2),
        .temperature(temperature), .seed(seed)
    ) dut (
        .clk(clk), .rst_n(rst_n), .u(u), .y(y), .d(d), .sclk(sclk),
        .strobe(strobe), .phase(phase), .x1(x1), .x2(x2), .x3(x3), .clipped(clipped)
    );

    // record
    initial begin
        given = $fopen("given.txt", "r");
        if (given == 0) begin
            $display("serapha3_step_tb: no given.txt");
            $finish;
        end
        for (n = 0; n < periods; n++) begin
            fields = $fscanf(given, "%d %f %f %f %f\n", d_given[n], x1_given[n], x2_given[n],
                             x3_given[n], u_given[n]);
            if (fields != 5) begin
                $display("serapha3_step_tb: given.txt line %0d unparsed", n + 1);
                $finish;
            end
        end
        $fclose(given);

        // The clock never runs, so the phases are the filter's own tasks,
        // called in the ring's order.
        steps = $fopen("steps.txt", "w");
        $fdisplay(steps, "n d x1 x2 x3 y");
        for (n = 0; n < periods; n++) begin
            if (n == 0 || step != 0) begin
                if (n > 0) begin
                    dut.x1 = x1_given[n - 1];
                    dut.x2 = x2_given[n - 1];
                    dut.x3 = x3_given[n - 1];
                    dut.ota_out = x2_given[n - 1];
                end
                level = d_given[n];
            end else begin
                level = decision;
            end
            dut.dac = level;
            dut.held = u_given[n];

            if (n == 0) begin
                // period 0 is the record's own
                dut.x1 = x1_given[0];
                dut.x2 = x2_given[0];
                dut.x3 = x3_given[0];
                dut.ota_out = x2_given[0];
                dut.ota_slope = 0.0;
            end else begin
                dut.third(t_gap1, t_phase1);
                dut.first(t_gap2, t_phase2);
                dut.second(t_gap3, t_phase3);
            end
            decision = dut.x3 > comparator_offset / vref ? 1 : -1;
            $fdisplay(steps, "%0d %0d %.17g %.17g %.17g %0d", n, level,
                      dut.x1, dut.x2, dut.x3, decision);
        end
        $fclose(steps);
        $finish;
    end
endmodule
