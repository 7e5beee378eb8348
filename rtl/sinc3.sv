// Sinc3 decimator by 128 for the modulator's bitstream.
// Three integrators run at the modulator clock on the 1-bit input (1 counts
// as one, 0 as zero), and every 128th clock three combs take the differences
// of the last integrator at the output rate and load the output word.
// Every register is 22 bits wide and wraps, which is exact because the
// largest word, 128^3 for an input of all ones, fits in 22 bits unsigned.
// A word loaded at clock n covers the 382 bits taken up to clock n - 3, and
// word_valid is high for the one clock after each load.
`timescale 1ns / 1ps

module sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bitstream,
    output logic [21:0] word,
    output logic        word_valid
);
    logic [21:0] integrator1;
    logic [21:0] integrator2;
    logic [21:0] integrator3;
    logic [21:0] delay1;
    logic [21:0] delay2;
    logic [21:0] delay3;
    logic [21:0] comb1;
    logic [21:0] comb2;
    logic [21:0] comb3;
    logic [6:0]  phase;

    // integrators at the modulator rate
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + {21'd0, bitstream};
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // combs at the output rate
    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            phase <= '0;
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            word <= '0;
            word_valid <= 1'b0;
        end else begin
            phase <= phase + 7'd1;
            word_valid <= (phase == 7'd127);
            if (phase == 7'd127) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                word <= comb3;
            end
        end
    end
endmodule
