// Bridge bitstream decimator

module bridge_decimator (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        bit_in,
    input  logic        strobe,
    output logic [15:0] reading,
    output logic        reading_valid
);

    logic        bit_q;
    logic        sample;
    logic        primed;
    logic [5:0]  position;
    logic [10:0] sum;
    logic [5:0]  weight;
    logic [10:0] total;

    // Weight the window with the 63-tap triangle of two 32-bit boxcars
    always_comb begin
        weight = (position <= 6'd32) ? position : 6'd0 - position;
        total  = sum + (bit_q ? {5'd0, weight} : 11'd0);
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bit_q         <= 1'b0;
            sample        <= 1'b0;
            primed        <= 1'b0;
            position      <= '0;
            sum           <= '0;
            reading       <= '0;
            reading_valid <= 1'b0;
        end else begin
            sample        <= strobe;
            reading_valid <= 1'b0;
            if (strobe)
                bit_q <= bit_in;

            // Close a window every 64 bits
            if (sample) begin
                position <= position + 6'd1;
                if (position == 6'd63) begin
                    sum    <= '0;
                    primed <= 1'b1;
                    // Drop the first window after reset, which starts with the modulator.
                    if (primed) begin
                        // Scale to 32768 per unit bit mean so a setpoint can hold fractions of a count.
                        reading       <= {total, 5'd0};
                        reading_valid <= 1'b1;
                    end
                end else begin
                    sum <= total;
                end
            end
        end
    end

endmodule
