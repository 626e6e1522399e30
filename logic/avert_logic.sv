// Avert loop logic

module avert_logic #(
    parameter bit NEGATIVE_SENSITIVITY = 1'b0
) (
    input  logic        clk_div,
    input  logic        ref_in,
    input  logic        resetb,
    input  logic        enable,
    input  logic        sclk,
    input  logic        csb,
    input  logic        mosi,
    input  logic [63:0] therm,
    input  logic        sign,
    input  logic        done,
    input  logic        up,
    input  logic        down,
    input  logic        mod_bit,
    input  logic        timeout,
    output logic        miso,
    output logic [5:0]  bank,
    output logic [8:0]  fine,
    output logic        align,
    output logic        bridge_drive,
    output logic        phase0,
    output logic        phase1,
    output logic        mod_clk,
    output logic        bandgap_enable,
    output logic [2:0]  mode,
    output logic        locked,
    output logic [7:0]  word,
    output logic        saturated,
    output logic [15:0] reading,
    output logic        reading_valid,
    output logic [1:0]  dither_level
);

    localparam logic [14:0] DITHER_SEED = 15'h2A5C;

    logic              start_locked;
    logic              stored_valid;
    logic              calibrate;
    logic              dither;
    logic [15:0]       stored_setpoint;
    logic [5:0]        stored_bank;
    logic [8:0]        stored_fine;
    logic [4:0]        gain_p_mant;
    logic [3:0]        gain_p_shift;
    logic [4:0]        gain_i_mant;
    logic [3:0]        gain_i_shift;
    logic [4:0]        fll_acquire_mant;
    logic [3:0]        fll_acquire_shift;
    logic [4:0]        fll_holdover_mant;
    logic [3:0]        fll_holdover_shift;
    logic [7:0]        p_limit;
    logic [8:0]        bank_step_fine;
    logic [15:0]       bank_half_step;
    logic [5:0]        lock_offset;
    logic [14:0]       dither_lfsr;
    logic [14:0]       dither_lfsr_next;
    logic              reset_n;
    logic              msb_sync;
    logic              qualified;
    logic              lost;
    logic signed [9:0] reference_offset;
    logic              reference_offset_valid;
    logic              bit_strobe;
    logic signed [7:0] tdc_word;
    logic [63:0]       captured_therm;
    logic              captured_positive;
    logic              captured_full;
    logic              captured_empty;
    logic [1:0]        captured_level;
    logic              captured_saturated;
    logic signed [9:0] word_quarter;
    logic signed [11:0] corrected_quarter;
    logic [8:0]        integral_code;
    logic signed [9:0] p_value;
    logic signed [9:0] p_upper;
    logic signed [9:0] p_lower;
    logic              p_over;
    logic              p_under;
    logic              p_active;
    logic              frozen;
    logic              recenter_up;
    logic              recenter_down;
    logic              restoring;
    logic [1:0]        window;
    logic [1:0]        reading_window;
    logic [1:0]        fll_window;
    logic              fll_bank_up;
    logic              fll_bank_down;
    logic              fll_tracking;
    logic [8:0]        fll_fine;
    logic [15:0]       fll_setpoint;
    logic              coarse_bank_up;
    logic              coarse_bank_down;
    logic              coarse_done;
    logic              hold_stored;
    logic              fll_acquire_run;
    logic              fll_holdover_run;
    logic              coarse_run;
    logic              coarse_start;
    logic              pi_run;
    logic              freeze_enable;
    logic              capture_offset;
    logic              lock_mode;
    logic              long_window;
    logic              load_filter;
    logic              force_lock;
    logic              save_entry;
    logic              restore_entry;
    logic              restore_history;
    logic              monitor_restart;
    logic [15:0]       learned_setpoint;
    logic [5:0]        learned_bank;
    logic [8:0]        learned_fine;
    logic              learned_valid;
    logic signed [6:0] dither_code;
    logic [4:0]        used_p_mant;
    logic [3:0]        used_p_shift;
    logic [4:0]        used_i_mant;
    logic [3:0]        used_i_shift;
    logic [7:0]        used_p_limit;
    logic [8:0]        used_bank_step;
    logic [15:0]       measured_gain;
    logic              cal_error;
    logic              calibrated;

    // Host registers
    registers u_registers (
        .sclk                 (sclk),
        .csb                  (csb),
        .mosi                 (mosi),
        .resetb               (resetb),
        .enable               (enable),
        .miso                 (miso),
        .status_mode          (mode),
        .status_locked        (locked),
        .status_cal_error     (cal_error),
        .status_calibrated    (calibrated),
        .status_learned_valid (learned_valid),
        .status_setpoint      (learned_setpoint),
        .status_bank          (learned_bank),
        .status_fine          (learned_fine),
        .status_gain          (measured_gain),
        .status_p_mant        (used_p_mant),
        .status_p_shift       (used_p_shift),
        .status_i_mant        (used_i_mant),
        .status_i_shift       (used_i_shift),
        .status_p_limit       (used_p_limit),
        .status_bank_step     (used_bank_step),
        .start_locked         (start_locked),
        .stored_valid         (stored_valid),
        .calibrate            (calibrate),
        .dither               (dither),
        .stored_setpoint      (stored_setpoint),
        .stored_bank          (stored_bank),
        .stored_fine          (stored_fine),
        .gain_p_mant          (gain_p_mant),
        .gain_p_shift         (gain_p_shift),
        .gain_i_mant          (gain_i_mant),
        .gain_i_shift         (gain_i_shift),
        .fll_acquire_mant     (fll_acquire_mant),
        .fll_acquire_shift    (fll_acquire_shift),
        .fll_holdover_mant    (fll_holdover_mant),
        .fll_holdover_shift   (fll_holdover_shift),
        .p_limit              (p_limit),
        .bank_step_fine       (bank_step_fine),
        .bank_half_step       (bank_half_step),
        .lock_offset          (lock_offset)
    );

    // Pass enable straight through, because clk_div only runs once the bandgap is on.
    assign bandgap_enable = enable;

    reset_synchronizer u_reset (
        .clk           (clk_div),
        .reset_n_async (resetb & enable),
        .reset_n       (reset_n)
    );

    // Reference path
    prescaler u_prescaler (
        .ref_clk  (ref_in),
        .resetb   (resetb),
        .clk      (clk_div),
        .reset_n  (reset_n),
        .msb_sync (msb_sync)
    );

    reference_monitor u_monitor (
        .clk          (clk_div),
        .reset_n      (reset_n),
        .msb_sync     (msb_sync),
        .restart      (monitor_restart),
        .long_window  (long_window),
        .qualified    (qualified),
        .lost         (lost),
        .offset       (reference_offset),
        .offset_valid (reference_offset_valid)
    );

    coarse_tune u_coarse (
        .clk          (clk_div),
        .reset_n      (reset_n),
        .run          (coarse_run),
        .offset       (reference_offset),
        .offset_valid (reference_offset_valid),
        .bank         (bank),
        .bank_up      (coarse_bank_up),
        .bank_down    (coarse_bank_down),
        .done         (coarse_done)
    );

    // Reference dither level, two fresh bits of x^15 + x^14 + 1 a cycle. It
    // changes on the falling edge, so it has settled half a period before the
    // comparison that it applies to.
    assign dither_lfsr_next = {dither_lfsr[12:0], dither_lfsr[14] ^ dither_lfsr[13], dither_lfsr[13] ^ dither_lfsr[12]};

    always_ff @(negedge clk_div or negedge reset_n) begin
        if (!reset_n) begin
            dither_lfsr  <= DITHER_SEED;
            dither_level <= '0;
        end else begin
            dither_lfsr  <= dither_lfsr_next;
            dither_level <= (lock_mode && dither) ? dither_lfsr_next[1:0] : 2'd0;
        end
    end

    // Phase path
    tdc_decoder u_decoder (
        .clk               (clk_div),
        .reset_n           (reset_n),
        .therm             (therm),
        .sign              (sign),
        .done              (done),
        .up                (up),
        .down              (down),
        .level             (dither_level),
        .captured_therm    (captured_therm),
        .captured_positive (captured_positive),
        .captured_full     (captured_full),
        .captured_empty    (captured_empty),
        .captured_level    (captured_level),
        .captured_saturated (captured_saturated),
        .word              (tdc_word),
        .word_quarter      (word_quarter),
        .saturated         (saturated)
    );

    loop_filter u_filter (
        .clk               (clk_div),
        .reset_n           (reset_n),
        .run               (pi_run && !restoring),
        .freeze_enable     (freeze_enable),
        .load              (load_filter),
        .load_code         (fine),
        .capture_offset    (capture_offset),
        .recenter_up       (recenter_up),
        .recenter_down     (recenter_down),
        .bank_step_fine    (used_bank_step),
        .captured_therm    (captured_therm),
        .captured_positive (captured_positive),
        .captured_full     (captured_full),
        .captured_empty    (captured_empty),
        .captured_level    (captured_level),
        .captured_saturated (captured_saturated),
        .word_quarter      (word_quarter),
        .saturated         (saturated),
        .lock_offset       (lock_offset),
        .p_mant            (used_p_mant),
        .p_shift           (used_p_shift),
        .i_mant            (used_i_mant),
        .i_shift           (used_i_shift),
        .p_limit           (used_p_limit),
        .integral_code     (integral_code),
        .p_value           (p_value),
        .p_upper           (p_upper),
        .p_lower           (p_lower),
        .p_over            (p_over),
        .p_under           (p_under),
        .p_active          (p_active),
        .frozen            (frozen),
        .corrected_quarter (corrected_quarter)
    );

    lock_detector u_lock (
        .clk        (clk_div),
        .reset_n    (reset_n),
        .run        (pi_run),
        .force_lock (force_lock),
        .word       (corrected_quarter),
        .saturated  (saturated),
        .locked     (locked)
    );

    gain_calibration u_calibration (
        .clk            (clk_div),
        .reset_n        (reset_n),
        .run            (lock_mode && locked && calibrate),
        .word           (tdc_word),
        .fine           (fine),
        .p_mant         (gain_p_mant),
        .p_shift        (gain_p_shift),
        .i_mant         (gain_i_mant),
        .i_shift        (gain_i_shift),
        .p_limit        (p_limit),
        .bank_step_fine (bank_step_fine),
        .dither_code    (dither_code),
        .used_p_mant    (used_p_mant),
        .used_p_shift   (used_p_shift),
        .used_i_mant    (used_i_mant),
        .used_i_shift   (used_i_shift),
        .used_p_limit   (used_p_limit),
        .used_bank_step (used_bank_step),
        .measured_gain  (measured_gain),
        .cal_error      (cal_error),
        .calibrated     (calibrated)
    );

    // Frequency path
    bridge_clocks u_bridge_clocks (
        .clk          (clk_div),
        .reset_n      (reset_n),
        .bridge_drive (bridge_drive),
        .phase0       (phase0),
        .phase1       (phase1),
        .mod_clk      (mod_clk),
        .bit_strobe   (bit_strobe)
    );

    // Read 256 bits at a time in Lock and Holdover, as the FLL asks in Acquire, else 64
    assign window = fll_acquire_run ? fll_window : (lock_mode || long_window) ? 2'd2 : 2'd0;

    bridge_decimator u_decimator (
        .clk            (clk_div),
        .reset_n        (reset_n),
        .bit_in         (mod_bit),
        .strobe         (bit_strobe),
        .window         (window),
        .reading        (reading),
        .reading_window (reading_window),
        .reading_valid  (reading_valid)
    );

    setpoint_learning u_learning (
        .clk            (clk_div),
        .reset_n        (reset_n),
        .run            (lock_mode && locked),
        .reading        (reading),
        .reading_window (reading_window),
        .reading_valid  (reading_valid),
        .bank           (bank),
        .fine           (integral_code),
        .bank_step_fine (used_bank_step),
        .setpoint       (learned_setpoint),
        .learned_bank   (learned_bank),
        .learned_fine   (learned_fine),
        .valid          (learned_valid)
    );

    // Hold over on the learned setpoint once there is one
    assign fll_setpoint = (fll_holdover_run && learned_valid) ? learned_setpoint : stored_setpoint;

    fll #(
        .NEGATIVE_SENSITIVITY (NEGATIVE_SENSITIVITY)
    ) u_fll (
        .clk            (clk_div),
        .reset_n        (reset_n),
        .run_acquire    (fll_acquire_run),
        .run_holdover   (fll_holdover_run && (learned_valid || stored_valid)),
        .reading        (reading),
        .reading_window (reading_window),
        .reading_valid  (reading_valid),
        .setpoint       (fll_setpoint),
        .bank_half_step (bank_half_step),
        .acquire_mant   (fll_acquire_mant),
        .acquire_shift  (fll_acquire_shift),
        .holdover_mant  (fll_holdover_mant),
        .holdover_shift (fll_holdover_shift),
        .p_limit        (used_p_limit),
        .bank_step_fine (used_bank_step),
        .bank           (bank),
        .fine           (fine),
        .window         (fll_window),
        .bank_up        (fll_bank_up),
        .bank_down      (fll_bank_down),
        .tracking       (fll_tracking),
        .fine_code      (fll_fine)
    );

    // Codes and modes
    dco_code u_code (
        .clk              (clk_div),
        .reset_n          (reset_n),
        .stored_bank      (stored_bank),
        .stored_fine      (stored_fine),
        .hold_stored      (hold_stored),
        .pi_run           (pi_run),
        .recenter_enable  (pi_run),
        .save_entry       (save_entry),
        .restore_entry    (restore_entry),
        .restore_history  (restore_history),
        .coarse_start     (coarse_start),
        .coarse_bank_up   (coarse_bank_up),
        .coarse_bank_down (coarse_bank_down),
        .fll_bank_up      (fll_bank_up),
        .fll_bank_down    (fll_bank_down),
        .fll_tracking     (fll_tracking),
        .fll_fine         (fll_fine),
        .integral_code    (integral_code),
        .p_value          (p_value),
        .p_upper          (p_upper),
        .p_lower          (p_lower),
        .p_over           (p_over),
        .p_under          (p_under),
        .p_active         (p_active),
        .dither_code      (dither_code),
        .history_shift    (pi_run && !frozen && !restoring),
        .bank_step_fine   (used_bank_step),
        .p_limit          (used_p_limit),
        .recenter_up      (recenter_up),
        .recenter_down    (recenter_down),
        .restoring        (restoring),
        .bank             (bank),
        .fine             (fine)
    );

    sequencer u_sequencer (
        .clk              (clk_div),
        .reset_n          (reset_n),
        .start_locked     (start_locked),
        .stored_valid     (stored_valid),
        .qualified        (qualified),
        .lost             (lost),
        .present          (reference_offset_valid),
        .coarse_done      (coarse_done),
        .timeout          (timeout),
        .locked           (locked),
        .saturated        (saturated),
        .restoring        (restoring),
        .mode             (mode),
        .align            (align),
        .hold_stored      (hold_stored),
        .fll_acquire_run  (fll_acquire_run),
        .fll_holdover_run (fll_holdover_run),
        .coarse_run       (coarse_run),
        .coarse_start     (coarse_start),
        .pi_run           (pi_run),
        .freeze_enable    (freeze_enable),
        .capture_offset   (capture_offset),
        .lock_mode        (lock_mode),
        .long_window      (long_window),
        .load_filter      (load_filter),
        .force_lock       (force_lock),
        .save_entry       (save_entry),
        .restore_entry    (restore_entry),
        .restore_history  (restore_history),
        .monitor_restart  (monitor_restart)
    );

    assign word = tdc_word;

endmodule
