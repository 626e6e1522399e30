// Loop gain calibration

module gain_calibration (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              run,
    input  logic signed [7:0] word,
    input  logic [8:0]        fine,
    input  logic [4:0]        p_mant,
    input  logic [3:0]        p_shift,
    input  logic [4:0]        i_mant,
    input  logic [3:0]        i_shift,
    input  logic [7:0]        p_limit,
    input  logic [8:0]        bank_step_fine,
    output logic signed [6:0] dither_code,
    output logic [4:0]        used_p_mant,
    output logic [3:0]        used_p_shift,
    output logic [4:0]        used_i_mant,
    output logic [3:0]        used_i_shift,
    output logic [7:0]        used_p_limit,
    output logic [8:0]        used_bank_step,
    output logic [15:0]       measured_gain,
    output logic              cal_error,
    output logic              calibrated
);

    // The measured gain is in units of 0.02 TDC codes of phase per fine code
    // and reference cycle, 4096 a unit, and the trimmed gains are set from it
    // alone, whatever the host wrote. At one unit the loop is P 26/16 and I
    // 18/2048, which gives 1 MHz. The typical part (25 ppm a code, 5.9 ps a
    // TDC code) reads 5786, and a reading outside a quarter to four times
    // that is an error.
    localparam logic [23:0] SCALE        = 24'd204800;
    localparam logic [16:0] GAIN_LOW     = 17'd1446;
    localparam logic [16:0] GAIN_HIGH    = 17'd23144;
    localparam logic [4:0]  TARGET_P_MANT  = 5'd26;
    localparam logic [3:0]  TARGET_P_SHIFT = 4'd4;
    localparam logic [4:0]  TARGET_I_MANT  = 5'd18;
    localparam logic [3:0]  TARGET_I_SHIFT = 4'd11;

    // The P limit (0.05 %) and the bank step (0.34 %) need the fine gain alone,
    // which the product gives only with the converter's step assumed. Both
    // take the 5.9 ps step of the typical part, 4096 times their codes at one unit.
    localparam logic [19:0] LIMIT_NUMERATOR = 20'd115706;
    localparam logic [19:0] BANK_NUMERATOR  = 20'd786802;

    localparam logic [10:0] SETTLE       = 11'd2047;
    localparam logic [14:0] MEASURE_LAST = 15'd16383;
    localparam logic [2:0]  DRAIN        = 3'd5;
    localparam logic signed [6:0] DITHER = 7'sd16;
    localparam logic [7:0]  LFSR_SEED    = 8'hA5;

    typedef enum logic [3:0] {
        SETTLING,
        MEASURING,
        DRAINING,
        DIVIDE_GAIN,
        DIVIDE_P,
        DIVIDE_I,
        DIVIDE_LIMIT,
        DIVIDE_STEP,
        FINISHED
    } calibration_state_t;

    calibration_state_t state;
    logic [10:0]        settle_count;
    logic [14:0]        tick;
    logic [2:0]         drain_count;
    logic [3:0]         sign_pipe;
    logic [3:0]         active_pipe;
    logic               square_on;
    logic               square_low;
    logic               low_half;
    logic [5:0]         half_length;
    logic [5:0]         half_left;
    logic [7:0]         lfsr;
    logic [7:0]         lfsr_next;
    logic signed [7:0]  word_last;
    logic signed [8:0]  word_change;
    logic signed [23:0] code_sum;
    logic signed [23:0] word_sum;

    logic               dividing;
    logic [4:0]         divide_count;
    logic [47:0]        remainder;
    logic [47:0]        divisor;
    logic [16:0]        quotient;
    logic [47:0]        numerator;
    logic [23:0]        denominator;
    logic               divide_done;
    logic               overflow;

    // Mantissa and shift of a gain divided by the measured gain
    function automatic logic [8:0] normalise(input logic [16:0] value, input logic [3:0] shift);
        int   length;
        int   drop;
        int   new_shift;
        logic [17:0] rounded;
        length = 0;
        for (int i = 0; i < 17; i++)
            if (value[i])
                length = i + 1;
        drop = (length > 5) ? length - 5 : 0;
        rounded = (drop == 0) ? {1'b0, value} : ({1'b0, value} + (18'd1 << (drop - 1))) >> drop;
        if (rounded >= 18'd32) begin
            rounded = rounded >> 1;
            drop = drop + 1;
        end
        new_shift = int'(shift) + 4 - drop;
        if (new_shift > 15)
            return {4'd15, rounded[4:0]};
        else if (new_shift < 0)
            return {4'd0, 5'd31};
        else
            return {4'(new_shift), rounded[4:0]};
    endfunction

    // Draw each period's half length, 32 to 63 cycles
    assign lfsr_next = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};

    // Sign of the dither in each fine code, then three cycles later in the
    // word that the code moved
    assign word_change = $signed({word[7], word}) - $signed({word_last[7], word_last});

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state          <= SETTLING;
            settle_count   <= '0;
            tick           <= '0;
            drain_count    <= '0;
            sign_pipe      <= '0;
            active_pipe    <= '0;
            square_on      <= 1'b0;
            square_low     <= 1'b0;
            low_half       <= 1'b0;
            half_length    <= 6'd32;
            half_left      <= 6'd31;
            lfsr           <= LFSR_SEED;
            word_last      <= '0;
            code_sum       <= '0;
            word_sum       <= '0;
            dither_code    <= '0;
            dividing       <= 1'b0;
            numerator      <= '0;
            denominator    <= '0;
            used_p_mant    <= '0;
            used_p_shift   <= '0;
            used_i_mant    <= '0;
            used_i_shift   <= '0;
            used_p_limit   <= '0;
            used_bank_step <= '0;
            measured_gain  <= '0;
            cal_error      <= 1'b0;
            calibrated     <= 1'b0;
        end else begin
            word_last   <= word;
            dividing    <= 1'b0;
            sign_pipe   <= {sign_pipe[2:0], square_low};
            active_pipe <= {active_pipe[2:0], square_on};
            square_on   <= (state == MEASURING) && run;
            square_low  <= low_half;

            // Follow the defaults until a measurement is accepted
            if (!calibrated && (state == SETTLING || state == MEASURING || state == DRAINING
                                || state == DIVIDE_GAIN || state == FINISHED)) begin
                used_p_mant    <= p_mant;
                used_p_shift   <= p_shift;
                used_i_mant    <= i_mant;
                used_i_shift   <= i_shift;
                used_p_limit   <= p_limit;
                used_bank_step <= bank_step_fine;
            end

            // Correlate each fine code and the word change it caused with the dither sign
            if (state == MEASURING || state == DRAINING) begin
                if (active_pipe[0])
                    code_sum <= sign_pipe[0] ? code_sum - $signed({15'd0, fine}) : code_sum + $signed({15'd0, fine});
                if (active_pipe[3])
                    word_sum <= sign_pipe[3] ? word_sum - 24'(word_change) : word_sum + 24'(word_change);
            end

            case (state)
                SETTLING: begin
                    code_sum    <= '0;
                    word_sum    <= '0;
                    tick        <= '0;
                    low_half    <= 1'b0;
                    half_length <= {1'b1, lfsr[4:0]};
                    half_left   <= {1'b1, lfsr[4:0]} - 6'd1;
                    if (!run)
                        settle_count <= '0;
                    else if (settle_count == SETTLE)
                        state <= MEASURING;
                    else
                        settle_count <= settle_count + 11'd1;
                end

                // Square dither of 16 codes, with halves of equal length in
                // each period and a new length every period, for 16384 cycles
                // and up to the end of a period. A fixed period locks the
                // phase swing to the TDC's codes, and the rounding at its turns
                // then biases the reading by up to one code in the swing.
                MEASURING: begin
                    tick        <= tick + 15'd1;
                    dither_code <= low_half ? -DITHER : DITHER;
                    half_left   <= half_left - 6'd1;
                    if (half_left == 6'd0) begin
                        low_half  <= !low_half;
                        half_left <= half_length - 6'd1;
                        if (low_half) begin
                            lfsr        <= lfsr_next;
                            half_length <= {1'b1, lfsr_next[4:0]};
                            half_left   <= {1'b1, lfsr_next[4:0]} - 6'd1;
                        end
                    end
                    if (!run) begin
                        state        <= SETTLING;
                        settle_count <= '0;
                        dither_code  <= '0;
                    end else if (tick >= MEASURE_LAST && half_left == 6'd0 && low_half) begin
                        state       <= DRAINING;
                        drain_count <= '0;
                    end
                end

                DRAINING: begin
                    dither_code <= '0;
                    drain_count <= drain_count + 3'd1;
                    if (!run) begin
                        state        <= SETTLING;
                        settle_count <= '0;
                    end else if (drain_count == DRAIN) begin
                        // The phase moves against the code, so the word sum is negative
                        state       <= DIVIDE_GAIN;
                        dividing    <= 1'b1;
                        numerator   <= 48'($unsigned(-word_sum)) * 48'(SCALE);
                        denominator <= code_sum[23:0];
                        if (word_sum >= 0 || code_sum <= 0) begin
                            state     <= FINISHED;
                            cal_error <= 1'b1;
                        end
                    end
                end

                DIVIDE_GAIN: if (divide_done) begin
                    measured_gain <= (quotient > 17'd65535) ? 16'hFFFF : quotient[15:0];
                    if (quotient < GAIN_LOW || quotient > GAIN_HIGH) begin
                        state     <= FINISHED;
                        cal_error <= 1'b1;
                    end else begin
                        state       <= DIVIDE_P;
                        dividing    <= 1'b1;
                        numerator   <= {27'd0, TARGET_P_MANT, 16'd0};
                        denominator <= {8'd0, quotient[15:0]};
                    end
                end

                DIVIDE_P: if (divide_done) begin
                    {used_p_shift, used_p_mant} <= normalise(quotient, TARGET_P_SHIFT);
                    state     <= DIVIDE_I;
                    dividing  <= 1'b1;
                    numerator <= {27'd0, TARGET_I_MANT, 16'd0};
                end

                DIVIDE_I: if (divide_done) begin
                    {used_i_shift, used_i_mant} <= normalise(quotient, TARGET_I_SHIFT);
                    state     <= DIVIDE_LIMIT;
                    dividing  <= 1'b1;
                    numerator <= {28'd0, LIMIT_NUMERATOR} + {33'd0, denominator[15:1]};
                end

                DIVIDE_LIMIT: if (divide_done) begin
                    used_p_limit <= (quotient > 17'd255) ? 8'd255 : (quotient == 17'd0) ? 8'd1 : quotient[7:0];
                    state        <= DIVIDE_STEP;
                    dividing     <= 1'b1;
                    numerator    <= {28'd0, BANK_NUMERATOR} + {33'd0, denominator[15:1]};
                end

                DIVIDE_STEP: if (divide_done) begin
                    used_bank_step <= (quotient > 17'd511) ? 9'd511 : quotient[8:0];
                    calibrated     <= 1'b1;
                    state          <= FINISHED;
                end

                default: ;
            endcase
        end
    end

    // Restoring division, one quotient bit a cycle. A quotient too large for
    // 17 bits comes out as all ones.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            divide_count <= '0;
            remainder    <= '0;
            divisor      <= '0;
            quotient     <= '0;
            divide_done  <= 1'b0;
            overflow     <= 1'b0;
        end else begin
            divide_done <= 1'b0;
            if (dividing) begin
                remainder    <= numerator;
                divisor      <= {8'd0, denominator, 16'd0};
                quotient     <= '0;
                divide_count <= 5'd17;
                overflow     <= numerator >= {7'd0, denominator, 17'd0};
            end else if (overflow) begin
                overflow     <= 1'b0;
                divide_count <= '0;
                quotient     <= '1;
                divide_done  <= 1'b1;
            end else if (divide_count != 5'd0) begin
                divide_count <= divide_count - 5'd1;
                if (remainder >= divisor) begin
                    remainder <= remainder - divisor;
                    quotient  <= {quotient[15:0], 1'b1};
                end else begin
                    quotient <= {quotient[15:0], 1'b0};
                end
                divisor <= divisor >> 1;
                if (divide_count == 5'd1)
                    divide_done <= 1'b1;
            end
        end
    end

endmodule
