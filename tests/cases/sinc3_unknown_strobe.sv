// Planted case: the strobe of the decimator is unknown for one clock after its fifth word
`timescale 1ns / 1ps

module sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bitstream,
    output logic [21:0] word,
    output logic        word_valid
);
    logic clean_valid;
    logic after_fifth = 1'b0;
    int strobes = 0;

    sinc3_clean clean (
        .clk(clk),
        .rst_n(rst_n),
        .bitstream(bitstream),
        .word(word),
        .word_valid(clean_valid)
    );

    always @(posedge clk) begin
        if (clean_valid)
            strobes <= strobes + 1;
        after_fifth <= clean_valid && strobes == 4;
    end

    assign word_valid = after_fifth ? 1'bx : clean_valid;
endmodule
