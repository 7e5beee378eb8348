// Serapha modulator, real-number model, one step a sample period
`timescale 1ns / 1ps

// Loop filter: DAC register and both integrators, in units of the reference.
// Each rising clk edge is one period n:
//   d[n]  = y[n-1]                          register, loaded in the gap
//   x2[n] = x2[n-1] + a2 x1[n-1] - b2 d[n]  phase 1
//   x1[n] = x1[n-1] + a1 u[n]    - b1 d[n]  phase 2
module serapha_filter #(
    parameter real a1 = 0.25,
    parameter real b1 = 0.25,
    parameter real a2 = 0.125,
    parameter real b2 = 0.125
) (
    input  logic clk,
    input  logic rst_n,
    input  real  u,
    input  logic y,
    output logic d,
    output real  x1,
    output real  x2
);
    real d_value;

    initial begin
        d = 1'b0;
        x1 = 0.0;
        x2 = 0.0;
    end

    always @(posedge clk) begin
        if (!rst_n) begin
            d = 1'b0;
            x1 = 0.0;
            x2 = 0.0;
        end else begin
            d = y;
            d_value = d ? 1.0 : -1.0;
            x2 = x2 + a2 * x1 - b2 * d_value;
            x1 = x1 + a1 * u - b1 * d_value;
        end
    end
endmodule

// Whole modulator: loop filter closed by the comparator.
// dout is the DAC register, as on the DOUT pin; 1 means +1.
module serapha_model (
    input  logic clk,
    input  logic rst_n,
    input  real  u,
    output logic dout
);
    logic y = 1'b0;
    real x1;
    real x2;

    serapha_filter filter (
        .clk(clk),
        .rst_n(rst_n),
        .u(u),
        .y(y),
        .d(dout),
        .x1(x1),
        .x2(x2)
    );

    // comparator decides as phase 1 ends
    always @(posedge clk) begin
        #1 y = (x2 > 0.0);
    end
endmodule
