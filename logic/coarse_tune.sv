// Coarse bank search

module coarse_tune (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              run,
    input  logic signed [9:0] offset,
    input  logic              offset_valid,
    input  logic [5:0]        bank,
    output logic              bank_up,
    output logic              bank_down,
    output logic              done
);

    localparam logic signed [9:0] MOST_STEPS = 10'sd8;

    logic                running;
    logic                skip;
    logic signed [9:0]   pending;
    logic signed [9:0]   last_offset;
    logic signed [9:0]   wanted;

    // One count of 256 is 0.39 %, about one bank step, so step the bank by
    // the count, a few steps per window at most. A window that straddles a
    // step is thrown away.
    always_comb begin
        wanted = -offset;
        if (wanted > MOST_STEPS)
            wanted = MOST_STEPS;
        else if (wanted < -MOST_STEPS)
            wanted = -MOST_STEPS;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            running     <= 1'b0;
            skip        <= 1'b0;
            pending     <= '0;
            last_offset <= '0;
            bank_up     <= 1'b0;
            bank_down   <= 1'b0;
            done        <= 1'b0;
        end else begin
            running   <= run;
            bank_up   <= 1'b0;
            bank_down <= 1'b0;
            done      <= 1'b0;

            if (!run) begin
                pending <= '0;
            end else if (!running) begin
                // Drop the window in progress at entry
                skip        <= 1'b1;
                pending     <= '0;
                last_offset <= '0;

            // Judge each whole window. Stop on a zero count, or on a count of
            // one that changed sign, which puts the DCO between two counts.
            end else if (offset_valid) begin
                last_offset <= offset;
                if (skip) begin
                    skip <= 1'b0;
                end else if (offset == 10'sd0
                             || ((offset == 10'sd1 || offset == -10'sd1) && last_offset == -offset)) begin
                    done <= 1'b1;
                end else begin
                    pending <= wanted;
                    skip    <= 1'b1;
                end

            // Step the bank one code a cycle
            end else if (pending > 0) begin
                pending <= pending - 10'sd1;
                if (bank != 6'd63)
                    bank_up <= 1'b1;
            end else if (pending < 0) begin
                pending <= pending + 10'sd1;
                if (bank != 6'd0)
                    bank_down <= 1'b1;
            end
        end
    end

endmodule
