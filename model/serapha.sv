// Serapha modulator, real-number model, one step a sample period
`timescale 1ns / 1ps

// Loop filter of the modulator: the DAC register and both integrators of the
// time-shared OTA, in units of the reference. Phase 1 (clk high) runs the
// second integrator and phase 2 (clk low) the first one, each as a charge
// balance with a finite-gain OTA that settles for a limited time at its own
// feedback factor and slew rate. The OTA is one amplifier, so each phase
// settles from where the other phase left its output, after the drift in
// the gap between them. Every parameter defaults to the ideal loop, whose x2
// then follows L(z) = z^-1 (0.125 - 0.09375 z^-1) / (1 - z^-1)^2. Noise
// comes from seeded generators only: OTA white and 1/f noise and the
// phase-1 kT/C of Cs1 at the input, and the kT/C of Cs2 at x1.
module serapha_filter #(
    parameter real cs1 = 0.75e-12,
    parameter real cf1 = 3.0e-12,
    parameter real cs2 = 0.125e-12,
    parameter real cf2 = 1.0e-12,
    parameter real cp = 0.0,
    parameter real vref = 0.6,
    parameter real ota_gain = 1.0e300,
    parameter real ota_ugbw = 1.0e300,
    parameter real ota_slew = 1.0e300,
    parameter real t_phase1 = 4.985e-6,
    parameter real t_phase2 = 4.985e-6,
    parameter real t_gap1 = 15.0e-9,
    parameter real t_gap2 = 15.0e-9,
    parameter real white_vrms = 0.0,
    parameter real flicker_v2 = 0.0,
    parameter real temperature = 0.0,
    parameter real fs = 100.0e3,
    parameter integer seed = 1
) (
    input  logic clk,
    input  logic rst_n,
    input  real  u,
    input  logic y,
    output logic d,
    output real  x1,
    output real  x2
);
    localparam real boltzmann = 1.380649e-23;
    localparam real pi = 3.14159265358979;
    localparam real inverse_gain = 1.0 / ota_gain;

    // charge balance of each phase
    // x = (cf (1 + 1/A) x_old + cs (v_in - v_dac) + cp x_other / A) / den
    localparam real den2 = cf1 * (1.0 + inverse_gain) + (cs1 + cp) * inverse_gain;
    localparam real den1 = cf2 * (1.0 + inverse_gain) + (cs2 + cp) * inverse_gain;
    localparam real beta2 = cf1 / (cf1 + cs1 + cp);
    localparam real beta1 = cf2 / (cf2 + cs2 + cp);
    localparam real tau2 = 1.0 / (2.0 * pi * beta2 * ota_ugbw);
    localparam real tau1 = 1.0 / (2.0 * pi * beta1 * ota_ugbw);
    localparam real slew = ota_slew / vref;

    // sampled noise, input-referred, per sample
    // Cs1 counts only its phase-1 sampling (2kT/Cs1 differential), because
    // its phase-2 transfer noise is the switches' thermal noise, which the
    // noise across Cf1 already holds in white_vrms. Cs2 keeps both halves
    // (4kT/Cs2), which no other term holds.
    localparam real ktc1_rms = $sqrt(2.0 * boltzmann * temperature / cs1) / vref;
    localparam real ktc2_rms = $sqrt(4.0 * boltzmann * temperature / cs2) / vref;
    localparam real white_rms = white_vrms / vref;

    // 1/f generator
    // One-pole sections with corners three to a decade, each of variance
    // flicker_v2 ln(r), add up to flicker_v2 / f within 0.3 dB. The first
    // corner is the band's lower edge, so what lies below the band stays
    // flat and does not leak into the lowest bins through the window.
    localparam integer sections = 16;
    localparam real corner_low = 0.5;
    localparam real corner_ratio = 2.15443469;
    localparam real section_rms = $sqrt(flicker_v2 * $ln(corner_ratio)) / vref;

    integer state = seed;
    real pole [sections];
    real flicker_part [sections];
    real dac;
    real held;
    real ota_out;
    real ota_slope;
    integer k;

    // unit normal draw from the seeded generator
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

    // Open loop in the gap: the summing nodes hold the phase's last error,
    // so the output keeps the slope that it had as the phase ended.
    task automatic drift(input real t_gap);
        ota_out = ota_out + ota_slope * t_gap;
    endtask

    function automatic real flicker();
        flicker = 0.0;
        for (k = 0; k < sections; k++) begin
            flicker_part[k] = pole[k] * flicker_part[k]
                              + $sqrt(1.0 - pole[k] * pole[k]) * section_rms * normal();
            flicker = flicker + flicker_part[k];
        end
    endfunction

    initial begin
        d = 1'b0;
        x1 = 0.0;
        x2 = 0.0;
        ota_out = 0.0;
        ota_slope = 0.0;
        dac = -1.0;
        for (k = 0; k < sections; k++) begin
            pole[k] = $exp(-2.0 * pi * corner_low * corner_ratio ** k / fs);
            flicker_part[k] = section_rms * normal();
        end
    end

    // DAC register, cleared in reset, loaded in the gap before phase 1
    always @(posedge clk or negedge rst_n)
        if (!rst_n) d = 1'b0; else d = y;

    // phase 1: x2[n] = x2[n-1] + a2 x1[n-1] - b2 d[n]
    // The summing node still holds -x1/A from phase 2 on Cp.
    always @(posedge clk) begin
        #1;
        if (!rst_n) begin
            x2 = 0.0;
            ota_out = 0.0;
            ota_slope = 0.0;
        end else begin
            dac = d ? 1.0 : -1.0;
            drift(t_gap1);
            settle(ota_out, (cf2 * (1.0 + inverse_gain) * x2
                             + cs2 * (x1 + ktc2_rms * normal() - dac)
                             + cp * x1 * inverse_gain) / den1,
                   tau1, t_phase1);
            x2 = ota_out;
        end
    end

    // phase 2: x1[n] = x1[n-1] + a1 u[n] - b1 d[n]
    // Cs1 holds u as phase 1 ends, and the summing node -x2/A on Cp.
    always @(negedge clk) begin
        held = u + ktc1_rms * normal() + white_rms * normal() + flicker();
        #1;
        if (!rst_n) begin
            x1 = 0.0;
            ota_out = 0.0;
            ota_slope = 0.0;
        end else begin
            dac = d ? 1.0 : -1.0;
            drift(t_gap2);
            settle(ota_out, (cf1 * (1.0 + inverse_gain) * x1
                             + cs1 * (held - dac)
                             + cp * x2 * inverse_gain) / den2,
                   tau2, t_phase2);
            x1 = ota_out;
        end
    end
endmodule

// Whole modulator: loop filter closed by the comparator, which decides on
// x2 as phase 1 ends. dout is the DAC register, as on the DOUT pin; 1 means +1.
// In reset both integrators are cleared and the comparator decides a tie,
// which no offset figure settles, so its decision there is a parameter. The
// DAC register loads it at the first clock after release.
module serapha_model #(
    parameter real cs1 = 0.75e-12,
    parameter real cf1 = 3.0e-12,
    parameter real cs2 = 0.125e-12,
    parameter real cf2 = 1.0e-12,
    parameter real cp = 0.0,
    parameter real vref = 0.6,
    parameter real ota_gain = 1.0e300,
    parameter real ota_ugbw = 1.0e300,
    parameter real ota_slew = 1.0e300,
    parameter real t_phase1 = 4.985e-6,
    parameter real t_phase2 = 4.985e-6,
    parameter real t_gap1 = 15.0e-9,
    parameter real t_gap2 = 15.0e-9,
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
    output logic dout
);
    logic y = 1'b0;
    real x1;
    real x2;

    serapha_filter #(
        .cs1(cs1), .cf1(cf1), .cs2(cs2), .cf2(cf2), .cp(cp), .vref(vref),
        .ota_gain(ota_gain), .ota_ugbw(ota_ugbw), .ota_slew(ota_slew),
        .t_phase1(t_phase1), .t_phase2(t_phase2), .t_gap1(t_gap1), .t_gap2(t_gap2),
        .white_vrms(white_vrms), .flicker_v2(flicker_v2),
        .temperature(temperature), .fs(fs), .seed(seed)
    ) filter (
        .clk(clk),
        .rst_n(rst_n),
        .u(u),
        .y(y),
        .d(dout),
        .x1(x1),
        .x2(x2)
    );

    // comparator, strobed as phase 1 ends
    always @(negedge clk)
        y = rst_n ? (x2 > comparator_offset / vref) : (reset_decision != 0);
endmodule
