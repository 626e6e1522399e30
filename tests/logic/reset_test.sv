// Avert logic reset test

`timescale 1ps / 1fs

module reset_test;

    localparam real CLOCK_PERIOD     = 6666.667;
    localparam real REFERENCE_PERIOD = 6666.0;
    localparam int  RESET_CYCLES     = 8;
    localparam int  RUN_CYCLES       = 400;
    localparam int  SETTLE_CYCLES    = 4;
    localparam int  OUTPUT_BITS      = 54;

    logic        clk_div;
    logic        ref_in;
    logic        resetb;
    logic        enable;
    logic        sclk;
    logic        csb;
    logic        mosi;
    logic [63:0] therm;
    logic        sign;
    logic        done;
    logic        up;
    logic        down;
    logic        mod_bit;
    logic        timeout;
    logic        miso;
    logic [5:0]  bank;
    logic [8:0]  fine;
    logic        align;
    logic        bridge_drive;
    logic        phase0;
    logic        phase1;
    logic        mod_clk;
    logic        bandgap_enable;
    logic [2:0]  mode;
    logic        locked;
    logic [7:0]  word;
    logic        saturated;
    logic [15:0] reading;
    logic        reading_valid;
    logic [1:0]  dither_level;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;
    int                     cycles;

    avert_logic dut (.*);

    assign outputs = {miso, bank, fine, align, bridge_drive, phase0, phase1, mod_clk, bandgap_enable, mode,
                      locked, word, saturated, reading, reading_valid, dither_level};

    // Clocks
    initial begin
        clk_div = 1'b0;
        forever #(CLOCK_PERIOD / 2.0) clk_div = !clk_div;
    end

    initial begin
        ref_in = 1'b0;
        #1234.0;
        forever #(REFERENCE_PERIOD / 2.0) ref_in = !ref_in;
    end

    // Converter strobe after each rising clk_div edge
    always @(posedge clk_div) begin
        #2000.0 done = 1'b1;
        #500.0 done = 1'b0;
    end

    // Modulator bitstream of alternating bits
    always @(posedge mod_clk)
        mod_bit <= !mod_bit;

    // Mark every output bit that is X or Z on a falling edge
    always @(negedge clk_div) begin
        if (cycles >= SETTLE_CYCLES) begin
            for (int i = 0; i < OUTPUT_BITS; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    unknown[i] = 1'b1;
        end
    end

    initial begin
        $display("avert_logic reset test");
        unknown = '0;
        cycles = -1000;
        resetb = 1'b0;
        enable = 1'b0;
        sclk = 1'b0;
        csb = 1'b1;
        mosi = 1'b0;
        therm = '0;
        sign = 1'b0;
        done = 1'b0;
        up = 1'b0;
        down = 1'b0;
        mod_bit = 1'b0;
        timeout = 1'b0;

        // Hold the power-on reset, then enable
        repeat (RESET_CYCLES) @(posedge clk_div);
        #100.0 resetb = 1'b1;
        repeat (2) @(posedge clk_div);
        #100.0 enable = 1'b1;
        $display("reset released, enable raised");

        // Run with the reference present
        for (cycles = 0; cycles < RUN_CYCLES; cycles++)
            @(posedge clk_div);
        @(negedge clk_div);
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (unknown[i])
                $display("unknown output bit %0d", i);
        $display("ran %0d clk_div cycles, mode %0d", RUN_CYCLES, mode);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
