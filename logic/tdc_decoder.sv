// TDC word decoder

module tdc_decoder (
    input  logic              clk,
    input  logic              reset_n,
    input  logic [63:0]       therm,
    input  logic              sign,
    input  logic              done,
    input  logic              up,
    input  logic              down,
    input  logic [1:0]        level,
    output logic [63:0]       captured_therm,
    output logic              captured_positive,
    output logic              captured_full,
    output logic              captured_empty,
    output logic [1:0]        captured_level,
    output logic              captured_saturated,
    output logic signed [7:0] word,
    output logic signed [9:0] word_quarter,
    output logic              saturated
);

    logic [63:0] therm_held;
    logic       sign_held;
    logic       up_late;
    logic       down_late;
    logic       sign_q;
    logic       up_q;
    logic       down_q;
    logic [6:0] count;
    logic [6:0] magnitude_next;
    logic [1:0] level_compared;
    logic [1:0] word_level;

    // Hold the converter's decisions from its done strobe. The arbiters keep
    // them only until the converter resets, and done comes about 3 ns after the
    // comparison, well before the next rising edge of clk.
    always_ff @(posedge done or negedge reset_n) begin
        if (!reset_n) begin
            therm_held <= '0;
            sign_held  <= 1'b0;
        end else begin
            therm_held <= therm;
            sign_held  <= sign;
        end
    end

    // Sample the PFD outputs half a cycle after the comparison. At the rising
    // edge a leading reference edge holds up high legitimately, so only a
    // pulse still open at mid-cycle means the other edge never came.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            up_late   <= 1'b0;
            down_late <= 1'b0;
        end else begin
            up_late   <= up;
            down_late <= down;
        end
    end

    // Take the reference dither level at the comparison's own edge. The
    // level changes on the falling edge before it, so it is stable here.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            level_compared <= '0;
        else
            level_compared <= level;
    end

    // Capture the previous comparison. A saturated or forced word keeps no
    // dither correction, so its level is dropped here, a cycle before the word.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            captured_therm     <= '0;
            captured_level     <= '0;
            captured_saturated <= 1'b0;
            sign_q             <= 1'b0;
            up_q               <= 1'b0;
            down_q             <= 1'b0;
        end else begin
            captured_therm     <= therm_held;
            captured_level     <= (up_late || down_late || &therm_held) ? 2'd0 : level_compared;
            captured_saturated <= up_late || down_late || &therm_held;
            sign_q             <= sign_held;
            up_q               <= up_late;
            down_q             <= down_late;
        end
    end

    // Count ones so that bubbles cost one code at most
    always_comb begin
        count = '0;
        for (int i = 0; i < 64; i++)
            count = count + {6'd0, captured_therm[i]};
    end

    // Override the count when a pulse was still open at mid-cycle. Both open
    // carry no direction, so the word is zero and the loop holds still.
    always_comb begin
        captured_full     = up_q ^ down_q;
        captured_empty    = up_q && down_q;
        captured_positive = up_q ? 1'b1 : (down_q ? 1'b0 : sign_q);
        if (captured_empty)
            magnitude_next = 7'd0;
        else if (captured_full)
            magnitude_next = 7'd64;
        else
            magnitude_next = count;
    end

    // Register the word beside its saturation flag and dither level
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            word       <= '0;
            word_level <= '0;
            saturated  <= 1'b0;
        end else begin
            word       <= captured_positive ? $signed({1'b0, magnitude_next})
                                            : -$signed({1'b0, magnitude_next});
            word_level <= captured_level;
            saturated  <= up_q || down_q || count[6];
        end
    end

    // Add the level back in quarter codes. Level k delayed the reference by k
    // quarter codes and lowered the word by as much.
    assign word_quarter = {word, word_level};

endmodule
