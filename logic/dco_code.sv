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
    input  logic              coarse_start,
    input  logic              coarse_bank_up,
    input  logic              coarse_bank_down,
    input  logic              fll_bank_up,
    input  logic              fll_bank_down,
    input  logic              fll_tracking,
    input  logic [8:0]        fll_fine,
    input  logic [8:0]        integral_code,
    input  logic signed [9:0] p_value,
    input  logic signed [9:0] p_upper,
    input  logic signed [9:0] p_lower,
    input  logic              p_over,
    input  logic              p_under,
    input  logic              p_active,
    input  logic signed [6:0] dither_code,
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
    localparam logic [8:0] MIDDLE = 9'd256;
    localparam int         DEPTH  = 16;

    logic        [5:0]  bank_q;
    logic        [8:0]  fine_q;
    logic        [5:0]  entry_bank;
    logic        [8:0]  entry_fine;
    logic        [5:0]  target_bank;
    logic        [8:0]  target_fine;
    logic        [5:0]  history_bank [DEPTH];
    logic        [8:0]  history_code [DEPTH];
    logic signed [11:0] pi_base;
    logic        [8:0]  pi_full;
    logic signed [11:0] pi_high;
    logic signed [11:0] pi_low;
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
    logic               step_up;
    logic               step_down;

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

    // Add the proportional step last, since it arrives latest. The limits and
    // the clamp are decided beside the adder from register values, so the sum
    // only passes a final select on its way to the flop.
    function automatic logic [8:0] clamp_code(input logic signed [11:0] value);
        if (value < 0)
            return 9'd0;
        else if (value > 12'sd511)
            return 9'd511;
        else
            return value[8:0];
    endfunction

    always_comb begin
        pi_base = $signed({3'd0, integral_code}) + 12'(dither_code);
        if (recenter_up)
            pi_base = pi_base - $signed({3'd0, bank_step_fine});
        else if (recenter_down)
            pi_base = pi_base + $signed({3'd0, bank_step_fine});

        pi_full      = 9'(pi_base + 12'(p_value));
        pi_high      = 12'sd511 - pi_base;
        pi_low       = -pi_base;
        pi_clip_high = 12'(p_value) > pi_high;
        pi_clip_low  = 12'(p_value) < pi_low;

        if (!p_active)
            pi_fine = clamp_code(pi_base);
        else if (p_over)
            pi_fine = clamp_code(pi_base + 12'(p_upper));
        else if (p_under)
            pi_fine = clamp_code(pi_base + 12'(p_lower));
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
        step_up       = (coarse_bank_up || fll_bank_up) && bank_q != 6'd63;
        step_down     = (coarse_bank_down || fll_bank_down) && bank_q != 6'd0;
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
                target_bank <= history_bank[DEPTH-1];
                target_fine <= history_code[DEPTH-1];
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

            // Bank search from mid-range, then the frequency loop
            end else begin
                if (coarse_start)
                    fine_q <= MIDDLE;
                if (step_up)
                    bank_q <= bank_q + 6'd1;
                else if (step_down)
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

    // Keep the integral path of the last 16 unfrozen updates with its bank, so
    // a loss returns to the code from 16 cycles before it, without the P term
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            for (int i = 0; i < DEPTH; i++) begin
                history_bank[i] <= '0;
                history_code[i] <= '0;
            end
        end else if (hold_stored || save_entry) begin
            for (int i = 0; i < DEPTH; i++) begin
                history_bank[i] <= bank;
                history_code[i] <= fine;
            end
        end else if (history_shift) begin
            history_bank[0] <= bank_q;
            history_code[0] <= integral_code;
            for (int i = 1; i < DEPTH; i++) begin
                history_bank[i] <= history_bank[i-1];
                history_code[i] <= history_code[i-1];
            end
        end
    end

endmodule
