// PI loop filter

module loop_filter (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        run,
    input  logic        freeze_on_saturation,
    input  logic        load,
    input  logic [8:0]  load_code,
    input  logic        recenter_up,
    input  logic        recenter_down,
    input  logic [8:0]  bank_step_fine,
    input  logic [63:0] captured_therm,
    input  logic        captured_positive,
    input  logic        captured_full,
    input  logic        captured_empty,
    input  logic [6:0]  magnitude,
    input  logic        positive,
    input  logic        saturated,
    input  logic [4:0]  p_mant,
    input  logic [3:0]  p_shift,
    input  logic [4:0]  i_mant,
    input  logic [3:0]  i_shift,
    input  logic [7:0]  p_limit,
    output logic [8:0]  integral_code,
    output logic [12:0] p_magnitude,
    output logic        p_over,
    output logic        p_raise,
    output logic        p_active,
    output logic        frozen
);

    localparam int FRACTION = 16;
    localparam logic signed [30:0] INTEGRAL_MAX = (31'sd512 <<< FRACTION) - 31'sd1;

    logic        [14:0] p_offset;
    logic        [63:0] p_select;
    logic        [14:0] p_sum_next;
    logic        [14:0] p_carry_next;
    logic        [14:0] p_sum;
    logic        [14:0] p_carry;
    logic               p_positive;
    logic        [14:0] p_rounded;
    logic        [23:0] p_threshold;
    logic        [11:0] i_product;
    logic        [27:0] i_magnitude;
    logic signed [29:0] i_step_next;
    logic signed [29:0] i_step;
    logic signed [29:0] recenter_offset;
    logic signed [29:0] i_addend;
    logic signed [30:0] integral_sum;
    logic        [24:0] integral;
    logic               update;

    // Force the count when a PFD pulse was still open at mid-cycle
    always_comb begin
        p_offset = (p_shift == 4'd0) ? 15'd0 : 15'd1 << (p_shift - 4'd1);
        if (captured_empty)
            p_select = '0;
        else if (captured_full)
            p_select = '1;
        else
            p_select = captured_therm;
    end

    // Count and multiply in one carry-save tree, with the rounding constant as
    // one more row. The final carry-propagate add waits for the next cycle,
    // which keeps both cycles of the proportional path short at the slow corner.
    weighted_count #(
        .BITS  (64),
        .WIDTH (15)
    ) u_count (
        .select (p_select),
        .weight (p_mant),
        .offset (p_offset),
        .sum    (p_sum_next),
        .carry  (p_carry_next)
    );

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            p_sum      <= '0;
            p_carry    <= '0;
            p_positive <= 1'b0;
        end else begin
            p_sum      <= p_sum_next;
            p_carry    <= p_carry_next;
            p_positive <= captured_positive;
        end
    end

    assign frozen   = run && freeze_on_saturation && saturated;
    assign update   = run && !frozen;
    assign p_raise  = p_positive;
    assign p_active = update;

    // Round half up, which is symmetric about zero once signed
    always_comb begin
        p_rounded   = p_sum + p_carry;
        p_magnitude = 13'(p_rounded >> p_shift);
    end

    // Compare with the limit before the shift, beside the shifter
    always_comb begin
        p_threshold = {15'd0, {1'b0, p_limit} + 9'd1} << p_shift;
        p_over      = {9'd0, p_rounded} >= p_threshold;
    end

    // Scale the integral step one cycle later, off the proportional path
    always_comb begin
        i_product   = magnitude * i_mant;
        i_magnitude = {i_product, 16'd0} >> i_shift;
        if (!update)
            i_step_next = '0;
        else if (positive)
            i_step_next = $signed({2'd0, i_magnitude});
        else
            i_step_next = -$signed({2'd0, i_magnitude});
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
