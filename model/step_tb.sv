// Modulator model stepped from recorded transistor states
`timescale 1ns / 1ps

// Runs serapha_model over the periods of a transistor record (given.txt, one
// line of d x1 x2 u a period, in units of the reference) and writes the
// model's own bit, states and decision of every period to steps.txt. With
// step set, each period starts from the record's previous period: its x1 and
// x2, its next DOUT, and the OTA output where the transistors left it. Without
// it, only period 0 is taken from the record and the model then runs free.
module serapha_step_tb;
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

    parameter integer periods = 256;
    parameter integer step = 1;

    localparam real fs = 100.0e3;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    real u = 0.0;
    logic dout;

    integer d_given [0:periods-1];
    real x1_given [0:periods-1];
    real x2_given [0:periods-1];
    real u_given [0:periods-1];
    integer n;
    integer given;
    integer steps;
    integer fields;
    real x1_model;
    real x2_model;
    logic decision;

    serapha_model #(
        .cs1(cs1), .cf1(cf1), .cs2(cs2), .cf2(cf2), .cp(cp), .vref(vref),
        .ota_gain(ota_gain), .ota_ugbw(ota_ugbw), .ota_slew(ota_slew),
        .t_phase1(t_phase1), .t_phase2(t_phase2), .t_gap1(t_gap1), .t_gap2(t_gap2),
        .white_vrms(white_vrms), .flicker_v2(flicker_v2), .temperature(temperature),
        .comparator_offset(comparator_offset), .reset_decision(reset_decision),
        .fs(fs), .seed(seed)
    ) dut (.clk(clk), .rst_n(rst_n), .u(u), .dout(dout));

    always #5000 clk = ~clk;

    // record
    initial begin
        given = $fopen("given.txt", "r");
        if (given == 0) begin
            $display("step_tb: no given.txt");
            $finish;
        end
        for (n = 0; n < periods; n++) begin
            fields = $fscanf(given, "%d %f %f %f\n", d_given[n], x1_given[n], x2_given[n], u_given[n]);
            if (fields != 4) begin
                $display("step_tb: given.txt line %0d unparsed", n + 1);
                $finish;
            end
        end
        $fclose(given);

        steps = $fopen("steps.txt", "w");
        $fdisplay(steps, "n d x1 x2 y");
        for (n = 0; n < periods; n++) begin
            // gap before phase 1
            // The filter's phase 2 ran 1 ns after the falling edge, so the
            // states and the register input can be set here for the next
            // rising edge.
            #4500;
            if (n == 0) begin
                dut.y = d_given[0] > 0;
            end else if (step != 0) begin
                dut.y = d_given[n] > 0;
                dut.filter.x1 = x1_given[n - 1];
                dut.filter.x2 = x2_given[n - 1];
                dut.filter.ota_out = x1_given[n - 1];
            end

            // phase 1
            @(posedge clk);
            #100 u = u_given[n];
            if (n == 0) begin
                dut.filter.x2 = x2_given[0];
                dut.filter.ota_out = x2_given[0];
            end

            // comparator, then phase 2 from the recorded x2
            @(negedge clk);
            #0.5;
            x2_model = dut.filter.x2;
            decision = dut.y;
            if (n > 0 && step != 0) begin
                dut.filter.x2 = x2_given[n];
                dut.filter.ota_out = x2_given[n];
            end

            // Period 0 ends on the record's x1 with the OTA at rest, because
            // its phase 2 ran from the cleared x1 that the record does not hold.
            #100;
            x1_model = dut.filter.x1;
            if (n == 0) begin
                dut.filter.x1 = x1_given[0];
                dut.filter.ota_out = x1_given[0];
                dut.filter.ota_slope = 0.0;
            end
            $fdisplay(steps, "%0d %0d %.17g %.17g %0d", n, dout === 1'b1 ? 1 : -1,
                      x1_model, x2_model, decision === 1'b1 ? 1 : -1);
        end
        $fclose(steps);
        $finish;
    end
endmodule
