// Testbench of the sinc3 decimator around the modulator model: Serapha's,
// or with SERAPHA3 defined Serapha3's, whose decimator runs on SCLK
`timescale 1ns / 1ps

module sinc3_tb;
    localparam int ratio = 128;
    localparam int taps = 3 * (ratio - 1) + 1;
    localparam int words = 320;
    localparam int sine_cycles = (words + 2) * ratio;
    localparam int record = 4 * ratio;
    localparam int cycles = sine_cycles + 2 * record;
    localparam int full_scale = ratio * ratio * ratio;
    localparam int reset_cycles = 4;
    localparam real period = 10000.0;
`ifdef SERAPHA3
    localparam real clock_half = 1666.667;
`endif
    localparam real amplitude = 0.30;
    localparam real frequency = 50.0;
    localparam real pi = 3.141592653589793;

    // A word loaded at decimator clock n covers the bits up to clock n - 3,
    // one clock for each integrator register.
    localparam int latency = 3;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real u = 0.0;
    logic dout;
`ifdef SERAPHA3
    logic sclk;
`endif
    logic decimator_clk;
    logic bitstream;
    logic [21:0] word;
    logic word_valid;

    int kernel[taps];
    logic history[cycles + ratio];
    int cycle = 0;
    int sample = 0;
    int failures = 0;
    int compared = 0;
    int last_strobe = -1;
    int full_scale_words = 0;
    int loaded;
    int expected;
    logic from_record = 1'b0;
    logic recorded = 1'b0;
    logic [22:0] unknown_mask = '0;

`ifdef SERAPHA3
    // CLK at 300 kHz, three clocks a sample
    always #(clock_half) clk = ~clk;

    // input sine, changed away from the sampling edge
    always @(negedge sclk) begin
        sample = sample + 1;
        u = amplitude * $sin(2.0 * pi * frequency * sample * period * 1e-9);
    end

    serapha3_model modulator (
        .clk(clk),
        .rst_n(rst_n),
        .u(u),
        .dout(dout),
        .sclk(sclk)
    );

    // The decimator runs on SCLK, whose rising edge comes just ahead of
    // DOUT's change, so each edge takes the bit of the period before.
    assign decimator_clk = sclk;
`else
    always #(period / 2) clk = ~clk;

    // input sine, changed away from the sampling edge
    always @(negedge clk) begin
        sample = sample + 1;
        u = amplitude * $sin(2.0 * pi * frequency * sample * period * 1e-9);
    end

    serapha_model modulator (
        .clk(clk),
        .rst_n(rst_n),
        .u(u),
        .dout(dout)
    );

    // DOUT changes just after the rising clock edge, so the decimator takes
    // it on the falling edge.
    assign decimator_clk = ~clk;
`endif

    // The decimator's input is unknown for as long as the reset is held, to
    // show that the reset clears every register on its own. After the sine
    // comes a record of 512 ones, which makes at least one word of exactly
    // 2^21, and then 512 zeros.
    assign bitstream = !rst_n ? 1'bx : (from_record ? recorded : dout);

    always @(negedge decimator_clk) begin
        from_record <= (cycle >= sine_cycles);
        recorded <= (cycle < sine_cycles + record);
    end

    sinc3 decimator (
        .clk(decimator_clk),
        .rst_n(rst_n),
        .bitstream(bitstream),
        .word(word),
        .word_valid(word_valid)
    );

    // kernel: three boxcars of 128 convolved
    initial begin
        int once[taps];
        int twice[taps];
        for (int k = 0; k < taps; k++) begin
            once[k] = (k < ratio) ? 1 : 0;
            twice[k] = 0;
            kernel[k] = 0;
        end
        for (int k = 0; k < taps; k++)
            for (int j = 0; j <= k; j++)
                twice[k] += once[j] * once[k - j];
        for (int k = 0; k < taps; k++)
            for (int j = 0; j <= k; j++)
                kernel[k] += twice[j] * once[k - j];
    end

`ifdef SERAPHA3
    // reset held over a few samples, then released in the middle of phase 3,
    // between SCLK edges
    initial begin
        repeat (reset_cycles) @(posedge sclk);
        repeat (2) @(posedge clk);
        #(clock_half);
        rst_n = 1'b1;
    end
`else
    // reset held over a few clocks, then released between edges
    initial begin
        #(reset_cycles * period + period / 4);
        rst_n = 1'b1;
    end
`endif

    // bits as the decimator takes them
    always @(posedge decimator_clk) begin
        if (rst_n) begin
            history[cycle] = bitstream;
            cycle = cycle + 1;
        end
    end

    // every output bit after release, and every new word against the kernel
    always @(negedge decimator_clk) begin
        if (rst_n && cycle > 0) begin
            for (int i = 0; i < 22; i++)
                if (word[i] === 1'bx || word[i] === 1'bz)
                    unknown_mask[i] = 1'b1;
            if (word_valid === 1'bx || word_valid === 1'bz)
                unknown_mask[22] = 1'b1;

            if (word_valid === 1'b1) begin
                loaded = cycle - 1;
                expected = 0;
                for (int k = 0; k < taps; k++)
                    if (loaded - latency - k >= 0 && history[loaded - latency - k] === 1'b1)
                        expected += kernel[k];
                if (word !== expected[21:0]) begin
                    failures++;
                    if (failures <= 5)
                        $display("word %0d at clock %0d: %0d, expected %0d", compared, loaded, word, expected);
                end
                if (expected == full_scale)
                    full_scale_words++;
                if (last_strobe < 0 && loaded != ratio - 1) begin
                    failures++;
                    $display("first strobe at clock %0d after release, %0d expected", loaded, ratio - 1);
                end
                if (last_strobe >= 0 && loaded - last_strobe != ratio) begin
                    failures++;
                    $display("strobe at clock %0d, %0d clocks after the last", loaded, loaded - last_strobe);
                end
                last_strobe = loaded;
                compared++;
            end
        end
        if (cycle >= cycles) begin
            if (full_scale_words == 0) begin
                failures++;
                $display("no word of 2^21 was expected, so the top bit went unchecked");
            end
            $display("failures = %0d", failures);
            $display("compared = %0d", compared);
            $display("unknown_outputs = %0d", $countones(unknown_mask));
            $display("sinc3 testbench finished");
            $finish;
        end
    end
endmodule
