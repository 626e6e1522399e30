// PI loop filter

module loop_filter (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              run,
    input  logic              freeze_enable,
    input  logic              load,
    input  logic [8:0]        load_code,
    input  logic              capture_offset,
    input  logic              dither_high,
    input  logic              recenter_up,
    input  logic              recenter_down,
    input  logic [8:0]        bank_step_fine,
    input  logic [63:0]       captured_therm,
    input  logic              captured_positive,
    input  logic              captured_full,
    input  logic              captured_empty,
    input  logic signed [7:0] word,
    input  logic              saturated,
    input  logic [4:0]        p_mant,
    input  logic [3:0]        p_shift,
    input  logic [4:0]        i_mant,
    input  logic [3:0]        i_shift,
    input  logic [7:0]        p_limit,
    output logic [8:0]        integral_code,
    output logic signed [9:0] p_value,
    output logic signed [9:0] p_upper,
    output logic signed [9:0] p_lower,
    output logic              p_over,
    output logic              p_under,
    output logic              p_active,
    output logic              frozen,
    output logic signed [9:0] corrected_half
);

    localparam int FRACTION = 16;
    localparam logic signed [30:0] INTEGRAL_MAX = (31'sd512 <<< FRACTION) - 31'sd1;
    localparam logic [4:0] BLEED_LAST = 5'd31;

    logic signed [14:0] p_row;
    logic signed [14:0] p_offset;
    logic        [63:0] p_select;
    logic        [14:0] p_sum_next;
    logic        [14:0] p_carry_next;
    logic        [14:0] p_sum;
    logic        [14:0] p_carry;
    logic signed [14:0] p_rounded;
    logic signed [9:0]  p_previous;
    logic signed [9:0]  limit;
    logic signed [25:0] upper_threshold;
    logic signed [25:0] lower_threshold;
    logic        [2:0]  dither_pipe;
    logic signed [9:0]  word_offset;
    logic signed [9:0]  i_word;
    logic               i_update;
    logic signed [14:0] row_raise;
    logic signed [14:0] row_lower;
    logic        [4:0]  half_shift_p;
    logic        [4:0]  half_shift_i;
    logic signed [7:0]  build_offset;
    logic signed [7:0]  offset_next;
    logic signed [12:0] p_correction;
    logic signed [8:0]  offset_half;
    logic        [4:0]  bleed_count;
    logic signed [14:0] i_product;
    logic signed [29:0] i_scaled;
    logic signed [29:0] i_step_next;
    logic signed [29:0] i_step;
    logic signed [29:0] recenter_offset;
    logic signed [29:0] i_addend;
    logic signed [30:0] integral_sum;
    logic        [24:0] integral;
    logic               update;

    assign frozen         = run && freeze_enable && saturated;
    assign update         = run && !frozen;
    assign p_active       = update;
    // Both paths work in half TDC codes. A raised dither code brings the clock
    // half a TDC code early, which the thermometer shows three cycles later.
    // The offset and the dither are summed a cycle ahead of the word.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            dither_pipe   <= '0;
            word_offset   <= '0;
            half_shift_p  <= 5'd1;
            half_shift_i  <= 5'd1;
            row_raise     <= '0;
            row_lower     <= '0;
        end else begin
            dither_pipe   <= {dither_pipe[1:0], dither_high};
            word_offset   <= $signed({load ? 8'sd0 : offset_next, 1'b0}) - $signed({9'd0, dither_pipe[2]});
            half_shift_p  <= {1'b0, p_shift} + 5'd1;
            half_shift_i  <= {1'b0, i_shift} + 5'd1;
            row_raise     <= $signed({9'd0, p_mant, 1'b0});
            row_lower     <= -$signed({9'd0, p_mant, 1'b0});
        end
    end

    assign corrected_half = $signed({word[7], word, 1'b0}) - word_offset;

    // Hold the first word after a restart from Holdover as a phase offset, and
    // bleed it away one code every 32 updates, under 100 ppm of the period for
    // any TDC step up to 20 ps
    always_comb begin
        offset_next = build_offset;
        if (capture_offset)
            offset_next = saturated ? 8'sd0 : word;
        else if (update && bleed_count == BLEED_LAST && build_offset > 0)
            offset_next = build_offset - 8'sd1;
        else if (update && bleed_count == BLEED_LAST && build_offset < 0)
            offset_next = build_offset + 8'sd1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            build_offset <= '0;
            bleed_count  <= '0;
            p_offset     <= '0;
        end else begin
            build_offset <= load ? 8'sd0 : offset_next;
            if (update)
                bleed_count <= bleed_count + 5'd1;
            p_offset     <= (15'sd1 <<< p_shift) - 15'(p_correction)
                            + (dither_pipe[1] ? $signed({10'd0, p_mant}) : 15'sd0);
        end
    end

    // Form the offset row a cycle ahead: the rounding constant less the phase
    // offset and the TDC dither, in half codes. The offset row follows the
    // offset a cycle late, which the sequencer allows for after a capture.
    assign offset_half  = $signed({build_offset, 1'b0});
    assign p_correction = $signed({1'b0, p_mant}) * 13'(offset_half);

    // Signed rows. A PFD pulse still open at mid-cycle forces the count.
    always_comb begin
        p_row    = captured_positive ? row_raise : row_lower;
        if (captured_empty)
            p_select = '0;
        else if (captured_full)
            p_select = '1;
        else
            p_select = captured_therm;
    end

    // Count and multiply in one carry-save tree. The final carry-propagate add
    // waits for the next cycle, which keeps both cycles of the proportional
    // path short at the slow corner.
    weighted_count #(
        .BITS  (64),
        .WIDTH (15)
    ) u_count (
        .select (p_select),
        .weight (p_row),
        .offset (p_offset),
        .sum    (p_sum_next),
        .carry  (p_carry_next)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            p_sum   <= '0;
            p_carry <= '0;
        end else begin
            p_sum   <= p_sum_next;
            p_carry <= p_carry_next;
        end
    end

    assign p_rounded = $signed(p_sum + p_carry);
    assign p_value   = 10'(p_rounded >>> half_shift_p);

    // Limit the step to the P limit, and its change from the last update to
    // the P limit too. The bounds come from registers and are compared before
    // the shift, beside the shifter.
    always_comb begin
        limit   = $signed({2'd0, p_limit});
        p_upper = (p_previous > 0) ? limit : p_previous + limit;
        p_lower = (p_previous < 0) ? -limit : p_previous - limit;
        upper_threshold = 26'(p_upper + 10'sd1) <<< half_shift_p;
        lower_threshold = 26'(p_lower) <<< half_shift_p;
        p_over  = 26'(p_rounded) >= upper_threshold;
        p_under = 26'(p_rounded) < lower_threshold;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            p_previous <= '0;
        else if (!update)
            p_previous <= '0;
        else if (p_over)
            p_previous <= p_upper;
        else if (p_under)
            p_previous <= p_lower;
        else
            p_previous <= p_value;
    end

    // Scale the integral step two cycles after the word, off the proportional
    // path, so the subtraction and the product get a cycle each
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            i_word   <= '0;
            i_update <= 1'b0;
        end else begin
            i_word   <= corrected_half;
            i_update <= update;
        end
    end

    always_comb begin
        i_product   = i_word * $signed({1'b0, i_mant});
        i_scaled    = 30'((31'(i_product) <<< FRACTION) >>> half_shift_i);
        i_step_next = i_update ? i_scaled : '0;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            i_step <= '0;
        else
            i_step <= i_step_next;
    end

    // Fold the re-centring step into the addend before the integrator add
    always_comb begin
        recenter_offset = $signed({5'd0, bank_step_fine, 16'd0});
        if (!run)
            i_addend = '0;
        else if (recenter_down)
            i_addend = i_step + recenter_offset;
        else if (recenter_up)
            i_addend = i_step - recenter_offset;
        else
            i_addend = i_step;
        integral_sum = $signed({6'd0, integral}) + {{1{i_addend[29]}}, i_addend};
    end

    // Clamp the integrator to the fine range
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            integral <= '0;
        else if (load)
            integral <= {load_code, 1'b1, 15'd0};
        else if (integral_sum < 0)
            integral <= '0;
        else if (integral_sum > INTEGRAL_MAX)
            integral <= INTEGRAL_MAX[24:0];
        else
            integral <= integral_sum[24:0];
    end

    assign integral_code = integral[24:16];

endmodule
