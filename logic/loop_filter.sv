// PI loop filter

module loop_filter (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              run,
    input  logic              freeze_enable,
    input  logic              load,
    input  logic [8:0]        load_code,
    input  logic              capture_offset,
    input  logic              recenter_up,
    input  logic              recenter_down,
    input  logic [8:0]        bank_step_fine,
    input  logic [63:0]       captured_therm,
    input  logic              captured_positive,
    input  logic              captured_full,
    input  logic              captured_empty,
    input  logic [1:0]        captured_level,
    input  logic              captured_saturated,
    input  logic signed [9:0] word_quarter,
    input  logic              saturated,
    input  logic [5:0]        lock_offset,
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
    output logic signed [11:0] corrected_quarter
);

    localparam int FRACTION = 16;
    localparam logic signed [32:0] INTEGRAL_MAX = (33'sd512 <<< FRACTION) - 33'sd1;
    localparam logic [2:0] BLEED_LAST = 3'd7;

    logic signed [15:0] p_row;
    logic signed [15:0] p_offset;
    logic signed [15:0] p_level;
    logic        [63:0] p_select;
    logic        [15:0] p_sum_next;
    logic        [15:0] p_carry_next;
    logic        [15:0] p_sum;
    logic        [15:0] p_carry;
    logic signed [15:0] p_rounded;
    logic signed [9:0]  p_previous;
    logic signed [9:0]  limit;
    logic signed [27:0] upper_threshold;
    logic signed [27:0] lower_threshold;
    logic signed [10:0] word_offset;
    logic signed [9:0]  phase_offset;
    logic signed [11:0] i_word;
    logic               i_update;
    logic signed [15:0] row_raise;
    logic signed [15:0] row_lower;
    logic signed [15:0] row_level [4];
    logic signed [15:0] row_lock;
    logic        [4:0]  quarter_shift_p;
    logic signed [7:0]  lock_quarter;
    logic signed [9:0]  build_offset;
    logic signed [9:0]  offset_next;
    logic signed [10:0] offset_total;
    logic signed [15:0] p_correction;
    logic        [2:0]  bleed_count;
    logic signed [17:0] i_product;
    logic signed [31:0] i_scaled;
    logic signed [31:0] i_step_next;
    logic signed [31:0] i_step;
    logic signed [31:0] recenter_offset;
    logic signed [31:0] i_addend;
    logic signed [32:0] integral_sum;
    logic        [24:0] integral;
    logic               update;

    assign frozen         = run && freeze_enable && saturated;
    assign update         = run && !frozen;
    assign p_active       = update;

    // Both paths work in quarter TDC codes, so the reference dither level
    // that the decoder adds back is seen whole. The lock offset and the phase
    // offset are summed a cycle ahead of the word.
    assign lock_quarter = $signed({lock_offset, 2'b00});

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            word_offset     <= '0;
            phase_offset    <= '0;
            quarter_shift_p <= 5'd2;
            row_raise       <= '0;
            row_lower       <= '0;
            row_level[0]    <= '0;
            row_level[1]    <= '0;
            row_level[2]    <= '0;
            row_level[3]    <= '0;
            row_lock        <= '0;
        end else begin
            word_offset     <= 11'(lock_quarter) + 11'(load ? 10'sd0 : offset_next);
            phase_offset    <= load ? 10'sd0 : offset_next;
            quarter_shift_p <= {1'b0, p_shift} + 5'd2;
            row_raise       <= $signed({9'd0, p_mant, 2'b00});
            row_lower       <= -$signed({9'd0, p_mant, 2'b00});
            row_level[0]    <= '0;
            row_level[1]    <= $signed({11'd0, p_mant});
            row_level[2]    <= $signed({10'd0, p_mant, 1'b0});
            row_level[3]    <= $signed({11'd0, p_mant}) + $signed({10'd0, p_mant, 1'b0});
            row_lock        <= $signed({1'b0, p_mant}) * 16'(lock_quarter);
        end
    end

    // A saturated word gives only the sign of an error beyond the converter's
    // range, so it enters both paths as full scale from the lock point, without
    // the lock offset. Less the offset, Pull-in would slew at 54 codes one way
    // and 74 the other, which keeps it from settling after a divider restart.
    assign corrected_quarter = 12'(word_quarter) - (saturated ? 12'(phase_offset) : 12'(word_offset));

    // Hold the first word after a restart from Holdover, less the lock offset,
    // as a phase offset, and bleed it away a quarter code every 8 updates,
    // under 100 ppm of the period for any TDC step up to 20 ps
    always_comb begin
        offset_next = build_offset;
        if (capture_offset)
            offset_next = saturated ? 10'sd0 : word_quarter - 10'(lock_quarter);
        else if (update && bleed_count == BLEED_LAST && build_offset > 0)
            offset_next = build_offset - 10'sd1;
        else if (update && bleed_count == BLEED_LAST && build_offset < 0)
            offset_next = build_offset + 10'sd1;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            build_offset <= '0;
            bleed_count  <= '0;
            p_offset     <= '0;
        end else begin
            build_offset <= load ? 10'sd0 : offset_next;
            if (update)
                bleed_count <= bleed_count + 3'd1;
            p_offset     <= (16'sd1 <<< ({1'b0, p_shift} + 5'd1)) - p_correction;
        end
    end

    // Form the offset row a cycle ahead: the rounding constant less the lock
    // and phase offsets, in quarter codes. The offset row follows the offset a
    // cycle late, which the sequencer allows for after a capture.
    assign offset_total = 11'(lock_quarter) + 11'(build_offset);
    assign p_correction = $signed({1'b0, p_mant}) * 16'(offset_total);

    // Signed rows, and the dither level's row, which gives the lock offset
    // back to a saturated word. A PFD pulse still open at mid-cycle forces the
    // count.
    always_comb begin
        p_row    = captured_positive ? row_raise : row_lower;
        p_level  = captured_saturated ? row_lock : row_level[captured_level];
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
        .WIDTH (16)
    ) u_count (
        .select (p_select),
        .weight (p_row),
        .offset (p_offset),
        .extra  (p_level),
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
    assign p_value   = 10'(p_rounded >>> quarter_shift_p);

    // Limit the step to the P limit, and its change from the last update to
    // the P limit too. The bounds come from registers and are compared before
    // the shift, beside the shifter.
    always_comb begin
        limit   = $signed({2'd0, p_limit});
        p_upper = (p_previous > 0) ? limit : p_previous + limit;
        p_lower = (p_previous < 0) ? -limit : p_previous - limit;
        upper_threshold = 28'(p_upper + 10'sd1) <<< quarter_shift_p;
        lower_threshold = 28'(p_lower) <<< quarter_shift_p;
        p_over  = 28'(p_rounded) >= upper_threshold;
        p_under = 28'(p_rounded) < lower_threshold;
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
            i_word   <= corrected_quarter;
            i_update <= update;
        end
    end

    // Shift left by two less than the fraction, which takes the quarter codes
    // out exactly
    always_comb begin
        i_product   = 18'(i_word) * $signed({13'd0, i_mant});
        i_scaled    = (32'(i_product) <<< (FRACTION - 2)) >>> i_shift;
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
        recenter_offset = $signed({7'd0, bank_step_fine, 16'd0});
        if (!run)
            i_addend = '0;
        else if (recenter_down)
            i_addend = i_step + recenter_offset;
        else if (recenter_up)
            i_addend = i_step - recenter_offset;
        else
            i_addend = i_step;
        integral_sum = $signed({8'd0, integral}) + {i_addend[31], i_addend};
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
