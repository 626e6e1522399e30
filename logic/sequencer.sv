// Mode sequencer

module sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start_locked,
    input  logic       stored_valid,
    input  logic       qualified,
    input  logic       lost,
    input  logic       timeout,
    input  logic       locked,
    input  logic       saturated,
    input  logic       restoring,
    output logic [2:0] mode,
    output logic       align,
    output logic       hold_stored,
    output logic       fll_run,
    output logic       pi_run,
    output logic       lock_mode,
    output logic       load_filter,
    output logic       force_lock,
    output logic       save_entry,
    output logic       restore_entry,
    output logic       restore_history,
    output logic       monitor_restart
);

    // Codes 2 and 5 stay free for Coarse and Holdover
    localparam logic [2:0] OFF     = 3'd0;
    localparam logic [2:0] ACQUIRE = 3'd1;
    localparam logic [2:0] PULL_IN = 3'd3;
    localparam logic [2:0] LOCK    = 3'd4;

    localparam logic [1:0] ALIGN_LAST      = 2'd3;
    localparam logic [5:0] SATURATED_LIMIT = 6'd63;

    logic [2:0] next_mode;
    logic [1:0] timeout_sync;
    logic [1:0] align_count;
    logic [5:0] saturated_run;
    logic       start_align;

    // Synchronise the divider timeout
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            timeout_sync <= '0;
        else
            timeout_sync <= {timeout_sync[0], timeout};
    end

    assign hold_stored = (mode == OFF);
    assign lock_mode   = (mode == LOCK);
    assign fll_run     = (mode == ACQUIRE) && stored_valid && !restoring;
    assign pi_run      = (mode == LOCK) || (mode == PULL_IN && !align);

    // Choose the next mode and its entry actions
    always_comb begin
        next_mode       = mode;
        load_filter     = 1'b0;
        force_lock      = 1'b0;
        save_entry      = 1'b0;
        restore_entry   = 1'b0;
        restore_history = 1'b0;
        monitor_restart = 1'b0;
        start_align     = 1'b0;

        case (mode)
            OFF: begin
                // Test override for transistor runs that begin in lock. Enter
                // Lock on the stored codes, with no divider restart.
                if (start_locked) begin
                    next_mode   = LOCK;
                    load_filter = 1'b1;
                    force_lock  = 1'b1;
                end else begin
                    next_mode = ACQUIRE;
                end
            end

            ACQUIRE: begin
                if (qualified && !restoring) begin
                    next_mode   = PULL_IN;
                    save_entry  = 1'b1;
                    load_filter = 1'b1;
                    start_align = 1'b1;
                end
            end

            PULL_IN: begin
                if (lost || timeout_sync[1]) begin
                    next_mode       = ACQUIRE;
                    restore_entry   = 1'b1;
                    monitor_restart = 1'b1;
                end else if (locked) begin
                    next_mode = LOCK;
                end
            end

            LOCK: begin
                if (lost) begin
                    next_mode       = ACQUIRE;
                    restore_history = 1'b1;
                    monitor_restart = 1'b1;
                end else if (saturated && saturated_run == SATURATED_LIMIT) begin
                    // A reference that stays present but out of range is relocked.
                    next_mode   = PULL_IN;
                    save_entry  = 1'b1;
                    load_filter = 1'b1;
                    start_align = 1'b1;
                end
            end

            default: next_mode = ACQUIRE;
        endcase
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mode          <= OFF;
            align         <= 1'b0;
            align_count   <= '0;
            saturated_run <= '0;
        end else begin
            mode <= next_mode;

            // Hold align for four cycles, across the divider restart
            if (start_align) begin
                align       <= 1'b1;
                align_count <= '0;
            end else if (align) begin
                align_count <= align_count + 2'd1;
                if (align_count == ALIGN_LAST)
                    align <= 1'b0;
            end

            // Count saturated words in Lock
            if (mode == LOCK && saturated && !start_align)
                saturated_run <= (saturated_run == SATURATED_LIMIT) ? saturated_run : saturated_run + 6'd1;
            else
                saturated_run <= '0;
        end
    end

endmodule
