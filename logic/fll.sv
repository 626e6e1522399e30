// Bridge frequency-locked loop

module fll #(
    // The modulator's mean rises with the DCO frequency, so by default a
    // reading above the setpoint lowers the codes.
    parameter bit NEGATIVE_SENSITIVITY = 1'b0
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        run_acquire,
    input  logic        run_holdover,
    input  logic [15:0] reading,
    input  logic [1:0]  reading_window,
    input  logic        reading_valid,
    input  logic [15:0] setpoint,
    input  logic [15:0] bank_half_step,
    input  logic [4:0]  acquire_mant,
    input  logic [3:0]  acquire_shift,
    input  logic [4:0]  holdover_mant,
    input  logic [3:0]  holdover_shift,
    input  logic [7:0]  p_limit,
    input  logic [8:0]  bank_step_fine,
    input  logic [5:0]  bank,
    input  logic [8:0]  fine,
    output logic [1:0]  window,
    output logic        bank_up,
    output logic        bank_down,
    output logic        tracking,
    output logic [8:0]  fine_code
);

    localparam logic [1:0] WINDOW_64  = 2'd0;
    localparam logic [1:0] WINDOW_128 = 2'd1;
    localparam logic [1:0] WINDOW_256 = 2'd2;
    localparam logic [8:0] MARGIN     = 9'd32;

    typedef enum logic [2:0] {
        IDLE,
        MULTIPLY,
        LIMIT,
        SCALE,
        ADD_LOW,
        ADD_HIGH
    } step_state_t;

    step_state_t        state;
    logic               run;
    logic               running;
    logic               skip;
    logic               recentered;
    logic               error_valid;
    logic signed [16:0] tune_error;
    logic signed [21:0] product_sum;
    logic signed [25:0] step;
    logic        [2:0]  mant_bit;
    logic        [4:0]  scale_count;
    logic        [4:0]  mant;
    logic        [3:0]  shift;
    logic signed [22:0] product_limit;
    logic signed [25:0] step_limit;
    logic        [13:0] low_sum;
    logic               low_carry;
    logic signed [13:0] high_sum;
    logic        [24:0] integral;
    logic        [24:0] bank_step_offset;

    assign run = run_acquire || run_holdover;

    // Verify the bank on 64 bits, then track on 128 bits in Acquire and on 256 bits in Holdover
    assign window = run_holdover ? WINDOW_256 : (tracking ? WINDOW_128 : WINDOW_64);

    // Use the lower gain in Holdover, chosen a cycle ahead with its limit
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mant          <= '0;
            shift         <= '0;
            product_limit <= '0;
        end else begin
            mant          <= run_holdover ? holdover_mant : acquire_mant;
            shift         <= run_holdover ? holdover_shift : acquire_shift;
            product_limit <= $signed({15'd0, p_limit} << shift);
        end
    end

    // Compare the product before scaling, so the limit needs no wide shift
    always_comb begin
        product_sum      = (step[21:0] <<< 1)
                           + (mant[mant_bit] ? {{5{tune_error[16]}}, tune_error} : 22'sd0);
        step_limit       = $signed({2'd0, p_limit, 16'd0});
        low_sum          = {1'b0, integral[12:0]} + {1'b0, step[12:0]};
        high_sum         = $signed({2'd0, integral[24:13]}) + {step[25], step[25:13]}
                           + $signed({13'd0, low_carry});
        bank_step_offset = {bank_step_fine, 16'd0};
    end

    // The reading arrives once per 1024 cycles or more, so the fine step is
    // formed serially to keep every adder short. It takes five shift-and-add
    // cycles, one limit check, one shift per scale bit and an integrator add
    // in halves.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state       <= IDLE;
            running     <= 1'b0;
            tracking    <= 1'b0;
            skip        <= 1'b0;
            recentered  <= 1'b0;
            bank_up     <= 1'b0;
            bank_down   <= 1'b0;
            error_valid <= 1'b0;
            tune_error  <= '0;
            step        <= '0;
            mant_bit    <= '0;
            scale_count <= '0;
            low_carry   <= 1'b0;
            integral    <= '0;
        end else begin
            running     <= run;
            bank_up     <= 1'b0;
            bank_down   <= 1'b0;
            error_valid <= 1'b0;

            // Take only readings of the window asked for, whole after the last bank step
            if (reading_valid && run && running && reading_window == window) begin
                if (skip) begin
                    skip <= 1'b0;
                end else begin
                    error_valid <= 1'b1;
                    recentered  <= 1'b0;
                    // Turn the reading into a code error, positive when the DCO is slow
                    if (NEGATIVE_SENSITIVITY)
                        tune_error <= $signed({1'b0, reading}) - $signed({1'b0, setpoint});
                    else
                        tune_error <= $signed({1'b0, setpoint}) - $signed({1'b0, reading});
                end
            end

            // Start on the current codes; Holdover skips the bank check
            if (run && !running) begin
                state    <= IDLE;
                tracking <= run_holdover;
                skip     <= 1'b1;
                integral <= {fine, 1'b1, 15'd0};
            end else if (!run) begin
                state    <= IDLE;
                tracking <= 1'b0;

            // Verify the bank, one step per window
            end else if (error_valid && !tracking) begin
                if (tune_error > $signed({1'b0, bank_half_step}) && bank != 6'd63) begin
                    bank_up <= 1'b1;
                    skip    <= 1'b1;
                end else if (tune_error < -$signed({1'b0, bank_half_step}) && bank != 6'd0) begin
                    bank_down <= 1'b1;
                    skip      <= 1'b1;
                end else begin
                    tracking <= 1'b1;
                end

            // Re-centre the fine code in Acquire, once between readings
            end else if (state == IDLE && run_acquire && tracking && !recentered
                         && fine_code > 9'd511 - MARGIN && fine_code >= bank_step_fine && bank != 6'd63) begin
                bank_up    <= 1'b1;
                recentered <= 1'b1;
                integral   <= integral - bank_step_offset;
            end else if (state == IDLE && run_acquire && tracking && !recentered
                         && fine_code < MARGIN && {1'b0, fine_code} + {1'b0, bank_step_fine} <= 10'd511
                         && bank != 6'd0) begin
                bank_down  <= 1'b1;
                recentered <= 1'b1;
                integral   <= integral + bank_step_offset;

            // Multiply the error by the mantissa, MSB first
            end else if (error_valid) begin
                state    <= MULTIPLY;
                step     <= '0;
                mant_bit <= 3'd4;
            end else if (state == MULTIPLY) begin
                step     <= {{4{product_sum[21]}}, product_sum};
                mant_bit <= mant_bit - 3'd1;
                if (mant_bit == 3'd0)
                    state <= LIMIT;

            // Limit the step, or scale it by 2^(16 - shift)
            end else if (state == LIMIT) begin
                scale_count <= 5'd16 - {1'b0, shift};
                if ($signed(step[22:0]) > product_limit) begin
                    step  <= step_limit;
                    state <= ADD_LOW;
                end else if ($signed(step[22:0]) < -product_limit) begin
                    step  <= -step_limit;
                    state <= ADD_LOW;
                end else begin
                    state <= SCALE;
                end
            end else if (state == SCALE) begin
                if (scale_count == 5'd0) begin
                    state <= ADD_LOW;
                end else begin
                    step        <= step <<< 1;
                    scale_count <= scale_count - 5'd1;
                end

            // Integrate the fine code, clamped to its range
            end else if (state == ADD_LOW) begin
                integral[12:0] <= low_sum[12:0];
                low_carry      <= low_sum[13];
                state          <= ADD_HIGH;
            end else if (state == ADD_HIGH) begin
                state <= IDLE;
                if (high_sum < 0)
                    integral <= '0;
                else if (high_sum > 14'sd4095)
                    integral <= '1;
                else
                    integral[24:13] <= high_sum[11:0];
            end
        end
    end

    assign fine_code = integral[24:16];

endmodule
