// Planted case: the tenth word of the decimator is one too high
`timescale 1ns / 1ps

module sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bitstream,
    output logic [21:0] word,
    output logic        word_valid
);
    logic [21:0] clean_word;
    int strobes = 0;

    sinc3_clean clean (
        .clk(clk),
        .rst_n(rst_n),
        .bitstream(bitstream),
        .word(clean_word),
        .word_valid(word_valid)
    );

    always @(posedge clk)
        if (word_valid)
            strobes <= strobes + 1;

    assign word = (strobes == 9) ? clean_word + 22'd1 : clean_word;
endmodule
