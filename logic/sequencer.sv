// Mode sequencer

module sequencer (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       start_locked,
    input  logic       stored_valid,
    input  logic       qualified,
    input  logic       lost,
    input  logic       present,
    input  logic       coarse_done,
    input  logic       timeout,
    input  logic       locked,
    input  logic       saturated,
    input  logic       restoring,
    output logic [2:0] mode,
    output logic       align,
    output logic       hold_stored,
    output logic       fll_acquire_run,
    output logic       fll_holdover_run,
    output logic       coarse_run,
    output logic       coarse_start,
    output logic       pi_run,
    output logic       freeze_enable,
    output logic       capture_offset,
    output logic       lock_mode,
    output logic       long_window,
    output logic       load_filter,
    output logic       force_lock,
    output logic       save_entry,
    output logic       restore_entry,
    output logic       restore_history,
    output logic       monitor_restart
);

    localparam logic [2:0] OFF      = 3'd0;
    localparam logic [2:0] ACQUIRE  = 3'd1;
    localparam logic [2:0] COARSE   = 3'd2;
    localparam logic [2:0] PULL_IN  = 3'd3;
    localparam logic [2:0] LOCK     = 3'd4;
    localparam logic [2:0] HOLDOVER = 3'd5;

    localparam logic [1:0] ALIGN_LAST      = 2'd3;
    localparam logic [5:0] SATURATED_LIMIT = 6'd63;

    logic [2:0] next_mode;
    logic [1:0] timeout_sync;
    logic       timeout_seen;
    logic [1:0] align_count;
    logic [5:0] saturated_run;
    logic       start_align;
    logic       start_pull_in;
    logic       after_holdover;
    logic       next_after_holdover;
    logic [2:0] settle;
    logic       armed;
    logic       slip_restart;
    logic       slipping;

    // Synchronise the divider timeout
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            timeout_sync <= '0;
        else
            timeout_sync <= {timeout_sync[0], timeout};
    end

    assign timeout_seen     = timeout_sync[1];
    assign hold_stored      = (mode == OFF);
    assign lock_mode        = (mode == LOCK);
    assign long_window      = (mode == HOLDOVER);
    assign coarse_run       = (mode == COARSE);
    assign fll_acquire_run  = (mode == ACQUIRE) && stored_valid && !restoring;
    assign fll_holdover_run = (mode == HOLDOVER) && !restoring;

    // After a holdover the first words after the restart only set the phase
    // offset, so the filter starts four cycles later, once the offset has
    // reached the proportional path's carry-save stage
    assign pi_run         = (mode == LOCK) || (mode == PULL_IN && !align && settle == 3'd0);
    assign capture_offset = (mode == PULL_IN) && !align && settle == 3'd3;

    // Freeze on saturation in Lock, and in Pull-in from the first unsaturated word
    assign freeze_enable = (mode == LOCK) || armed;

    // Choose the next mode and its entry actions
    always_comb begin
        next_mode           = mode;
        next_after_holdover = after_holdover;
        load_filter         = 1'b0;
        force_lock          = 1'b0;
        save_entry          = 1'b0;
        restore_entry       = 1'b0;
        restore_history     = 1'b0;
        monitor_restart     = 1'b0;
        coarse_start        = 1'b0;
        start_pull_in       = 1'b0;
        slip_restart        = 1'b0;

        case (mode)
            OFF: begin
                // Start-in-lock field for transistor runs that begin in lock.
                // Enter Lock on the stored codes, with no divider restart.
                if (start_locked) begin
                    next_mode   = LOCK;
                    load_filter = 1'b1;
                    force_lock  = 1'b1;
                end else begin
                    next_mode = ACQUIRE;
                end
            end

            // With no valid setpoint, a present reference chooses the bank
            ACQUIRE: begin
                if (restoring) begin
                    next_mode = ACQUIRE;
                end else if (stored_valid && qualified) begin
                    start_pull_in       = 1'b1;
                    next_after_holdover = 1'b0;
                end else if (!stored_valid && present) begin
                    next_mode    = COARSE;
                    coarse_start = 1'b1;
                end
            end

            COARSE: begin
                if (lost) begin
                    next_mode       = ACQUIRE;
                    monitor_restart = 1'b1;
                end else if (coarse_done) begin
                    start_pull_in       = 1'b1;
                    next_after_holdover = 1'b0;
                end
            end

            // A loss returns to the FLL on the codes held at entry
            PULL_IN: begin
                if (lost || timeout_seen) begin
                    next_mode       = after_holdover ? HOLDOVER : ACQUIRE;
                    restore_entry   = 1'b1;
                    monitor_restart = 1'b1;
                end else if (locked) begin
                    next_mode = LOCK;
                end else if (armed && saturated && saturated_run == SATURATED_LIMIT) begin
                    // Restart a reference that stays present but out of range,
                    // keeping the entry codes
                    next_mode    = PULL_IN;
                    load_filter  = 1'b1;
                    slip_restart = 1'b1;
                end
            end

            LOCK: begin
                if (lost) begin
                    next_mode       = HOLDOVER;
                    restore_history = 1'b1;
                    monitor_restart = 1'b1;
                end else if (saturated && saturated_run == SATURATED_LIMIT) begin
                    start_pull_in       = 1'b1;
                    next_after_holdover = 1'b0;
                end
            end

            // Leave only for a reference back within the holdover band
            HOLDOVER: begin
                if (qualified && !restoring) begin
                    start_pull_in       = 1'b1;
                    next_after_holdover = 1'b1;
                end
            end

            default: next_mode = ACQUIRE;
        endcase

        if (start_pull_in) begin
            next_mode   = PULL_IN;
            save_entry  = 1'b1;
            load_filter = 1'b1;
        end
        start_align = start_pull_in || (mode == PULL_IN && load_filter);
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            mode           <= OFF;
            align          <= 1'b0;
            align_count    <= '0;
            saturated_run  <= '0;
            after_holdover <= 1'b0;
            settle         <= '0;
            armed          <= 1'b0;
            slipping       <= 1'b0;
        end else begin
            mode           <= next_mode;
            after_holdover <= next_after_holdover;

            // Hold align for four cycles, across the divider restart
            if (start_align) begin
                align       <= 1'b1;
                align_count <= '0;
                settle      <= next_after_holdover ? 3'd4 : 3'd0;
            end else if (align) begin
                align_count <= align_count + 2'd1;
                if (align_count == ALIGN_LAST)
                    align <= 1'b0;
            end else if (mode == PULL_IN && settle != 3'd0) begin
                settle <= settle - 3'd1;
            end

            // Arm the freeze on the first unsaturated word after the restart. After a restart
            // for a reference out of range, saturated words keep driving the filter, so the
            // integral path walks toward the reference frequency instead of starting again.
            if (start_pull_in || next_mode != PULL_IN)
                slipping <= 1'b0;
            else if (slip_restart)
                slipping <= 1'b1;
            if (start_align || next_mode != PULL_IN)
                armed <= 1'b0;
            else if (pi_run && !saturated && !slipping)
                armed <= 1'b1;

            // Count saturated words in Lock and in armed Pull-in
            if ((mode == LOCK || armed) && saturated && !start_align)
                saturated_run <= (saturated_run == SATURATED_LIMIT) ? saturated_run : saturated_run + 6'd1;
            else
                saturated_run <= '0;
        end
    end

endmodule
