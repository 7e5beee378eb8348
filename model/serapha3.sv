// Serapha3 modulator, real-number model, one step a phase
`timescale 1ns / 1ps

// Loop filter of the third-order variant: the phase ring, the DAC register
// and three integrators on one time-shared OTA, in units of the reference.
// Each rising clk edge starts a phase. Phase 1 runs the third integrator,
// phase 2 the first and phase 3 the second, each as a charge balance with a
// finite-gain OTA that settles for a limited time at its own feedback factor
// and slew rate, starting from where the previous phase left the OTA's
// output. Every state is clipped at the OTA's output range. The defaults are
// the ideal loop, whose x3 then follows
// L3(z) = z^-1 (0.5 - 0.921875 z^-1 + 0.4375 z^-2) / (1 - z^-1)^3.
module serapha3_filter #(
    parameter real cs1 = 0.75e-12,
    parameter real cf1 = 3.0e-12,
    parameter real cs2 = 0.125e-12,
    parameter real cf2 = 1.0e-12,
    parameter real cs3 = 0.25e-12,
    parameter real cf3 = 0.5e-12,
    parameter real cp = 0.0,
    parameter real vref = 0.6,
    parameter real ota_gain = 1.0e300,
    parameter real ota_ugbw = 1.0e300,
    parameter real ota_slew = 1.0e300,
    parameter real output_range = 1.0e300,
    parameter real t_phase1 = 3.318e-6,
    parameter real t_phase2 = 3.318e-6,
    parameter real t_phase3 = 3.318e-6,
    parameter real t_gap1 = 15.0e-9,
    parameter real t_gap2 = 15.0e-9,
    parameter real t_gap3 = 15.0e-9,
    parameter real white_vrms = 0.0,
    parameter real flicker_v2 = 0.0,
    parameter real temperature = 0.0,
    parameter real fs = 100.0e3,
    parameter integer seed = 1
) (
    input  logic   clk,
    input  logic   rst_n,
    input  real    u,
    input  logic   y,
    output logic   d,
    output logic   sclk,
    output logic   strobe,
    output integer phase,
    output real    x1,
    output real    x2,
    output real    x3,
    output integer clipped
);
    localparam real boltzmann = 1.380649e-23;
    localparam real pi = 3.14159265358979;
    localparam real inverse_gain = 1.0 / ota_gain;

    // charge balance of each integrator
    // x = (cf (1 + 1/A) x_old + cs (v_in - v_dac) + cp x_before / A) / den
    localparam real den1 = cf1 * (1.0 + inverse_gain) + (cs1 + cp) * inverse_gain;
    localparam real den2 = cf2 * (1.0 + inverse_gain) + (cs2 + cp) * inverse_gain;
    localparam real den3 = cf3 * (1.0 + inverse_gain) + (cs3 + cp) * inverse_gain;
    localparam real tau1 = (cf1 + cs1 + cp) / (2.0 * pi * cf1 * ota_ugbw);
    localparam real tau2 = (cf2 + cs2 + cp) / (2.0 * pi * cf2 * ota_ugbw);
    localparam real tau3 = (cf3 + cs3 + cp) / (2.0 * pi * cf3 * ota_ugbw);
    localparam real slew = ota_slew / vref;

    // sampled noise, input-referred, per sample
    // Cs1 counts only its sampling half, as in Serapha's model, because the
    // noise across Cf1 already holds its transfer. Cs2 and Cs3 keep both.
    localparam real ktc1_rms = $sqrt(2.0 * boltzmann * temperature / cs1) / vref;
    localparam real ktc2_rms = $sqrt(4.0 * boltzmann * temperature / cs2) / vref;
    localparam real ktc3_rms = $sqrt(4.0 * boltzmann * temperature / cs3) / vref;
    localparam real white_rms = white_vrms / vref;

    // 1/f generator, as in Serapha's model
    localparam integer sections = 16;
    localparam real corner_low = 0.5;
    localparam real corner_ratio = 2.15443469;
    localparam real section_rms = $sqrt(flicker_v2 * $ln(corner_ratio)) / vref;

    integer state = seed;
    real pole [sections];
    real flicker_part [sections];
    real dac;
    real held;
    real previous;
    real ota_out;
    real ota_slope;
    logic decide_next;
    integer k;

    function automatic real normal();
        normal = $dist_normal(state, 0, 1000000) / 1.0e6;
    endfunction

    // OTA output after t_settle, from x_start toward x_final, and its slope then
    task automatic settle(input real x_start, input real x_final,
                          input real tau, input real t_settle);
        real step;
        real t_linear;
        real direction;
        step = x_final - x_start;
        direction = step > 0.0 ? 1.0 : -1.0;
        t_linear = $abs(step) / slew - tau;
        if (t_linear <= 0.0) begin
            ota_out = x_final - step * $exp(-t_settle / tau);
            ota_slope = (x_final - ota_out) / tau;
        end else if (t_settle <= t_linear) begin
            ota_out = x_start + direction * slew * t_settle;
            ota_slope = direction * slew;
        end else begin
            ota_out = x_final - direction * slew * tau * $exp(-(t_settle - t_linear) / tau);
            ota_slope = (x_final - ota_out) / tau;
        end
    endtask

    // The summing nodes hold the last error through the gap, so the output
    // keeps the slope that it had as the previous phase ended.
    task automatic drift(input real t_gap);
        previous = ota_out;
        ota_out = ota_out + ota_slope * t_gap;
    endtask

    // The OTA cannot drive its output past its range. A clipped phase ends
    // at the limit with no slope, and the charge that it could not move is lost.
    task automatic limit();
        if (ota_out > output_range) begin
            ota_out = output_range;
            ota_slope = 0.0;
            clipped = clipped + 1;
        end else if (ota_out < -output_range) begin
            ota_out = -output_range;
            ota_slope = 0.0;
            clipped = clipped + 1;
        end
    endtask

    function automatic real flicker();
        flicker = 0.0;
        for (k = 0; k < sections; k++) begin
            flicker_part[k] = pole[k] * flicker_part[k]
                              + $sqrt(1.0 - pole[k] * pole[k]) * section_rms * normal();
            flicker = flicker + flicker_part[k];
        end
    endfunction

    // x1[n] = x1[n-1] + a1 u[n] - b1 d[n]
    // Cs1 holds u as the third integrator's phase ends.
    task automatic first(input real t_gap, input real t_phase);
        if (!rst_n) begin
            x1 = 0.0;
            ota_out = 0.0;
            ota_slope = 0.0;
        end else begin
            drift(t_gap);
            settle(ota_out, (cf1 * (1.0 + inverse_gain) * x1
                             + cs1 * (held - dac)
                             + cp * previous * inverse_gain) / den1,
                   tau1, t_phase);
            limit();
            x1 = ota_out;
        end
    endtask

    // x2[n] = x2[n-1] + a2 x1[n] - b2 d[n]
    task automatic second(input real t_gap, input real t_phase);
        if (!rst_n) begin
            x2 = 0.0;
            ota_out = 0.0;
            ota_slope = 0.0;
        end else begin
            drift(t_gap);
            settle(ota_out, (cf2 * (1.0 + inverse_gain) * x2
                             + cs2 * (x1 + ktc2_rms * normal() - dac)
                             + cp * previous * inverse_gain) / den2,
                   tau2, t_phase);
            limit();
            x2 = ota_out;
        end
    endtask

    // x3[n] = x3[n-1] + a3 x2[n-1] - b3 d[n]
    // The comparator decides on x3 in the gap that follows.
    task automatic third(input real t_gap, input real t_phase);
        if (!rst_n) begin
            x3 = 0.0;
            ota_out = 0.0;
            ota_slope = 0.0;
        end else begin
            drift(t_gap);
            settle(ota_out, (cf3 * (1.0 + inverse_gain) * x3
                             + cs3 * (x2 + ktc3_rms * normal() - dac)
                             + cp * previous * inverse_gain) / den3,
                   tau3, t_phase);
            limit();
            x3 = ota_out;
        end
        decide_next = 1'b1;
    endtask

    initial begin
        d = 1'b0;
        sclk = 1'b0;
        strobe = 1'b0;
        decide_next = 1'b0;
        phase = 3;
        clipped = 0;
        x1 = 0.0;
        x2 = 0.0;
        x3 = 0.0;
        ota_out = 0.0;
        ota_slope = 0.0;
        dac = -1.0;
        held = 0.0;
        for (k = 0; k < sections; k++) begin
            pole[k] = $exp(-2.0 * pi * corner_low * corner_ratio ** k / fs);
            flicker_part[k] = section_rms * normal();
        end
    end

    // Ring and phases. The ring runs free through reset. SCLK rises at the
    // edge that starts phase 1, the register loads 1 ns later (late phase
    // 3 falling) and the phase settles from 2 ns on. The strobe is high
    // from the edge after the third integrator's phase for half a clock.
    always @(posedge clk) begin
        phase = phase == 3 ? 1 : phase + 1;
        sclk = phase == 1;
        strobe = decide_next;
        decide_next = 1'b0;
        if (strobe)
            held = u + ktc1_rms * normal() + white_rms * normal() + flicker();
        #1;
        if (phase == 1)
            d = rst_n ? y : 1'b0;
        dac = d ? 1.0 : -1.0;
        #1;
        case (phase)
            1: third(t_gap1, t_phase1);
            2: first(t_gap2, t_phase2);
            3: second(t_gap3, t_phase3);
        endcase
    end

    always @(negedge clk)
        strobe = 1'b0;
endmodule

// Whole modulator: the loop filter closed by the comparator, which decides
// on x3 as the strobe rises. dout is the DAC register, as on the DOUT pin,
// and 1 means +1. In reset the comparator sees x3 = 0, a tie, so its
// decision there is the parameter reset_decision.
module serapha3_model #(
    parameter real cs1 = 0.75e-12,
    parameter real cf1 = 3.0e-12,
    parameter real cs2 = 0.125e-12,
    parameter real cf2 = 1.0e-12,
    parameter real cs3 = 0.25e-12,
    parameter real cf3 = 0.5e-12,
    parameter real cp = 0.0,
    parameter real vref = 0.6,
    parameter real ota_gain = 1.0e300,
    parameter real ota_ugbw = 1.0e300,
    parameter real ota_slew = 1.0e300,
    parameter real output_range = 1.0e300,
    parameter real t_phase1 = 3.318e-6,
    parameter real t_phase2 = 3.318e-6,
    parameter real t_phase3 = 3.318e-6,
    parameter real t_gap1 = 15.0e-9,
    parameter real t_gap2 = 15.0e-9,
    parameter real t_gap3 = 15.0e-9,
    parameter real white_vrms = 0.0,
    parameter real flicker_v2 = 0.0,
    parameter real temperature = 0.0,
    parameter real comparator_offset = 0.0,
    parameter integer reset_decision = 0,
    parameter real fs = 100.0e3,
    parameter integer seed = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  real  u,
    output logic dout,
    output logic sclk
);
    logic y = 1'b0;
    logic strobe;
    integer phase;
    integer clipped;
    real x1;
    real x2;
    real x3;

    serapha3_filter #(
        .cs1(cs1), .cf1(cf1), .cs2(cs2), .cf2(cf2), .cs3(cs3), .cf3(cf3), .cp(cp),
        .vref(vref), .ota_gain(ota_gain), .ota_ugbw(ota_ugbw), .ota_slew(ota_slew),
        .output_range(output_range),
        .t_phase1(t_phase1), .t_phase2(t_phase2), .t_phase3(t_phase3),
        .t_gap1(t_gap1), .t_gap2(t_gap2), .t_gap3(t_gap3),
        .white_vrms(white_vrms), .flicker_v2(flicker_v2),
        .temperature(temperature), .fs(fs), .seed(seed)
    ) filter (
        .clk(clk), .rst_n(rst_n), .u(u), .y(y), .d(dout), .sclk(sclk),
        .strobe(strobe), .phase(phase), .x1(x1), .x2(x2), .x3(x3), .clipped(clipped)
    );

    always @(posedge strobe)
        y = rst_n ? (x3 > comparator_offset / vref) : (reset_decision != 0);
endmodule
