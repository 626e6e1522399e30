// DCO bank and fine codes

module dco_code (
    input  logic              clk,
    input  logic              reset_n,
    input  logic [5:0]        stored_bank,
    input  logic [8:0]        stored_fine,
    input  logic              hold_stored,
    input  logic              pi_run,
    input  logic              recenter_enable,
    input  logic              save_entry,
    input  logic              restore_entry,
    input  logic              restore_history,
    input  logic              fll_bank_up,
    input  logic              fll_bank_down,
    input  logic              fll_tracking,
    input  logic [8:0]        fll_fine,
    input  logic [8:0]        integral_code,
    input  logic [12:0]       p_magnitude,
    input  logic              p_over,
    input  logic              p_raise,
    input  logic              p_active,
    input  logic              history_shift,
    input  logic [8:0]        bank_step_fine,
    input  logic [7:0]        p_limit,
    output logic              recenter_up,
    output logic              recenter_down,
    output logic              restoring,
    output logic [5:0]        bank,
    output logic [8:0]        fine
);

    localparam logic [8:0] MARGIN = 9'd32;

    logic        [5:0]  bank_q;
    logic        [8:0]  fine_q;
    logic        [5:0]  entry_bank;
    logic        [8:0]  entry_fine;
    logic        [5:0]  target_bank;
    logic        [8:0]  target_fine;
    logic        [3:0]  history_count;
    logic        [5:0]  newer_bank;
    logic        [8:0]  newer_code;
    logic        [5:0]  older_bank;
    logic        [8:0]  older_code;
    logic signed [13:0] pi_base;
    logic signed [13:0] pi_limited;
    logic        [8:0]  pi_full;
    logic signed [13:0] pi_high;
    logic signed [13:0] pi_low;
    logic               pi_clip_high;
    logic               pi_clip_low;
    logic        [8:0]  pi_fine;
    logic               pi_select;
    logic               recenter_up_q;
    logic               recenter_down_q;
    logic        [8:0]  slew_step;
    logic        [8:0]  fine_distance;
    logic        [8:0]  fine_raised;
    logic        [8:0]  fine_lowered;

    assign pi_select = pi_run && !hold_stored && !restore_entry && !restore_history && !restoring;

    // Follow the stored codes while off, so the DCO starts on them
    assign bank = hold_stored ? stored_bank : bank_q;
    assign fine = hold_stored ? stored_fine : fine_q;

    // Decide a re-centring step one cycle ahead, and never twice running
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            recenter_up_q   <= 1'b0;
            recenter_down_q <= 1'b0;
        end else begin
            recenter_up_q   <= recenter_enable && !restoring && !recenter_up_q && !recenter_down_q
                               && integral_code > 9'd511 - MARGIN && bank_q != 6'd63;
            recenter_down_q <= recenter_enable && !restoring && !recenter_up_q && !recenter_down_q
                               && integral_code < MARGIN && bank_q != 6'd0;
        end
    end

    assign recenter_up   = recenter_up_q && pi_select;
    assign recenter_down = recenter_down_q && pi_select;

    // Add the proportional step last, since it arrives latest. The limit and
    // the clamp are decided beside the adder from register values, so the sum
    // only passes a final select on its way to the flop.
    function automatic logic [8:0] clamp_code(input logic signed [13:0] value);
        if (value < 0)
            return 9'd0;
        else if (value > 14'sd511)
            return 9'd511;
        else
            return value[8:0];
    endfunction

    always_comb begin
        pi_base = $signed({5'd0, integral_code});
        if (recenter_up)
            pi_base = pi_base - $signed({5'd0, bank_step_fine});
        else if (recenter_down)
            pi_base = pi_base + $signed({5'd0, bank_step_fine});

        if (p_raise) begin
            pi_full    = 9'(pi_base + $signed({1'b0, p_magnitude}));
            pi_limited = pi_base + $signed({6'd0, p_limit});
            pi_high    = 14'sd511 - pi_base;
            pi_low     = -pi_base;
            pi_clip_high = $signed({1'b0, p_magnitude}) > pi_high;
            pi_clip_low  = $signed({1'b0, p_magnitude}) < pi_low;
        end else begin
            pi_full    = 9'(pi_base - $signed({1'b0, p_magnitude}));
            pi_limited = pi_base - $signed({6'd0, p_limit});
            pi_high    = pi_base - 14'sd511;
            pi_low     = pi_base;
            pi_clip_high = $signed({1'b0, p_magnitude}) < pi_high;
            pi_clip_low  = $signed({1'b0, p_magnitude}) > pi_low;
        end

        if (!p_active)
            pi_fine = clamp_code(pi_base);
        else if (p_over)
            pi_fine = clamp_code(pi_limited);
        else if (pi_clip_high)
            pi_fine = 9'd511;
        else if (pi_clip_low)
            pi_fine = 9'd0;
        else
            pi_fine = pi_full;
    end

    // Bound every restoring step by the proportional limit
    always_comb begin
        slew_step     = (p_limit == 8'd0) ? 9'd1 : {1'b0, p_limit};
        fine_distance = (target_fine > fine_q) ? target_fine - fine_q : fine_q - target_fine;
        fine_raised   = (fine_q > 9'd511 - bank_step_fine) ? 9'd511 : fine_q + bank_step_fine;
        fine_lowered  = (fine_q < bank_step_fine) ? 9'd0 : fine_q - bank_step_fine;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bank_q      <= '0;
            fine_q      <= '0;
            restoring   <= 1'b0;
            target_bank <= '0;
            target_fine <= '0;
        end else begin
            if (hold_stored) begin
                bank_q    <= stored_bank;
                fine_q    <= stored_fine;
                restoring <= 1'b0;

            // Start slewing back to saved codes
            end else if (restore_entry) begin
                target_bank <= entry_bank;
                target_fine <= entry_fine;
                restoring   <= 1'b1;
            end else if (restore_history) begin
                target_bank <= older_bank;
                target_fine <= older_code;
                restoring   <= 1'b1;

            // Step the bank with its fine equivalent, then slew the fine code
            end else if (restoring) begin
                if (target_bank > bank_q) begin
                    bank_q <= bank_q + 6'd1;
                    fine_q <= fine_lowered;
                end else if (target_bank < bank_q) begin
                    bank_q <= bank_q - 6'd1;
                    fine_q <= fine_raised;
                end else if (fine_distance <= slew_step) begin
                    fine_q    <= target_fine;
                    restoring <= 1'b0;
                end else if (target_fine > fine_q) begin
                    fine_q <= fine_q + slew_step;
                end else begin
                    fine_q <= fine_q - slew_step;
                end

            // Phase loop
            end else if (pi_run) begin
                if (recenter_up)
                    bank_q <= bank_q + 6'd1;
                else if (recenter_down)
                    bank_q <= bank_q - 6'd1;

            // Frequency loop
            end else begin
                if (fll_bank_up)
                    bank_q <= bank_q + 6'd1;
                else if (fll_bank_down)
                    bank_q <= bank_q - 6'd1;
                if (fll_tracking)
                    fine_q <= fll_fine;
            end

            // Give the phase loop the last word, next to the flop, since its
            // sum arrives last
            if (pi_select)
                fine_q <= pi_fine;
        end
    end

    // Remember the codes on entry to Pull-in
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            entry_bank <= '0;
            entry_fine <= '0;
        end else if (save_entry) begin
            entry_bank <= bank;
            entry_fine <= fine;
        end
    end

    // Snapshot the integral path every 16 unfrozen updates. The older of the
    // two snapshots is 16 to 31 updates old, which keeps the last edges before
    // a loss out of it at a fraction of the cost of a 16-deep delay line.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            history_count <= '0;
            newer_bank    <= '0;
            newer_code    <= '0;
            older_bank    <= '0;
            older_code    <= '0;
        end else if (hold_stored || save_entry) begin
            history_count <= '0;
            newer_bank    <= bank;
            newer_code    <= fine;
            older_bank    <= bank;
            older_code    <= fine;
        end else if (history_shift) begin
            history_count <= history_count + 4'd1;
            if (history_count == 4'd15) begin
                newer_bank <= bank_q;
                newer_code <= integral_code;
                older_bank <= newer_bank;
                older_code <= newer_code;
            end
        end
    end

endmodule
