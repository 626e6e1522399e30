// Avert loop logic

module avert_logic #(
    parameter bit NEGATIVE_SENSITIVITY = 1'b0
) (
    input  logic        clk_div,
    input  logic        ref_in,
    input  logic        resetb,
    input  logic        enable,
    input  logic        start_locked,
    input  logic [63:0] therm,
    input  logic        sign,
    input  logic        done,
    input  logic        up,
    input  logic        down,
    input  logic        mod_bit,
    input  logic        timeout,
    input  logic        stored_valid,
    input  logic [5:0]  stored_bank,
    input  logic [8:0]  stored_fine,
    input  logic [15:0] stored_setpoint,
    input  logic [4:0]  gain_p_mant,
    input  logic [3:0]  gain_p_shift,
    input  logic [4:0]  gain_i_mant,
    input  logic [3:0]  gain_i_shift,
    input  logic [4:0]  fll_mant,
    input  logic [3:0]  fll_shift,
    input  logic [7:0]  p_limit,
    input  logic [8:0]  bank_step_fine,
    input  logic [15:0] bank_half_step,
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
    output logic        reading_valid
);

    logic              reset_n;
    logic              msb_sync;
    logic              qualified;
    logic              lost;
    logic              bit_strobe;
    logic signed [7:0] tdc_word;
    logic [6:0]        tdc_magnitude;
    logic              tdc_positive;
    logic [63:0]       captured_therm;
    logic              captured_positive;
    logic              captured_full;
    logic              captured_empty;
    logic [8:0]        integral_code;
    logic [12:0]       p_magnitude;
    logic              p_over;
    logic              p_raise;
    logic              p_active;
    logic              frozen;
    logic              recenter_up;
    logic              recenter_down;
    logic              restoring;
    logic              fll_bank_up;
    logic              fll_bank_down;
    logic              fll_tracking;
    logic [8:0]        fll_fine;
    logic              hold_stored;
    logic              fll_run;
    logic              pi_run;
    logic              lock_mode;
    logic              load_filter;
    logic              force_lock;
    logic              save_entry;
    logic              restore_entry;
    logic              restore_history;
    logic              monitor_restart;

    // The offset is kept for the coarse bank search.
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [9:0] reference_offset;
    logic              reference_offset_valid;
    /* verilator lint_on UNUSEDSIGNAL */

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
        .qualified    (qualified),
        .lost         (lost),
        .offset       (reference_offset),
        .offset_valid (reference_offset_valid)
    );

    // Phase path
    tdc_decoder u_decoder (
        .clk               (clk_div),
        .reset_n           (reset_n),
        .therm             (therm),
        .sign              (sign),
        .done              (done),
        .up                (up),
        .down              (down),
        .captured_therm    (captured_therm),
        .captured_positive (captured_positive),
        .captured_full     (captured_full),
        .captured_empty    (captured_empty),
        .word              (tdc_word),
        .magnitude         (tdc_magnitude),
        .positive          (tdc_positive),
        .saturated         (saturated)
    );

    loop_filter u_filter (
        .clk                  (clk_div),
        .reset_n              (reset_n),
        .run                  (pi_run && !restoring),
        .freeze_on_saturation (lock_mode),
        .load                 (load_filter),
        .load_code            (fine),
        .recenter_up          (recenter_up),
        .recenter_down        (recenter_down),
        .bank_step_fine       (bank_step_fine),
        .captured_therm       (captured_therm),
        .captured_positive    (captured_positive),
        .captured_full        (captured_full),
        .captured_empty       (captured_empty),
        .magnitude            (tdc_magnitude),
        .positive             (tdc_positive),
        .saturated            (saturated),
        .p_mant               (gain_p_mant),
        .p_shift              (gain_p_shift),
        .i_mant               (gain_i_mant),
        .i_shift              (gain_i_shift),
        .p_limit              (p_limit),
        .integral_code        (integral_code),
        .p_magnitude          (p_magnitude),
        .p_over               (p_over),
        .p_raise              (p_raise),
        .p_active             (p_active),
        .frozen               (frozen)
    );

    lock_detector u_lock (
        .clk        (clk_div),
        .reset_n    (reset_n),
        .run        (pi_run),
        .force_lock (force_lock),
        .word       (tdc_word),
        .saturated  (saturated),
        .locked     (locked)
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

    bridge_decimator u_decimator (
        .clk           (clk_div),
        .reset_n       (reset_n),
        .bit_in        (mod_bit),
        .strobe        (bit_strobe),
        .reading       (reading),
        .reading_valid (reading_valid)
    );

    fll #(
        .NEGATIVE_SENSITIVITY (NEGATIVE_SENSITIVITY)
    ) u_fll (
        .clk            (clk_div),
        .reset_n        (reset_n),
        .run            (fll_run),
        .reading        (reading),
        .reading_valid  (reading_valid),
        .setpoint       (stored_setpoint),
        .bank_half_step (bank_half_step),
        .mant           (fll_mant),
        .shift          (fll_shift),
        .p_limit        (p_limit),
        .bank           (bank),
        .fine           (fine),
        .bank_up        (fll_bank_up),
        .bank_down      (fll_bank_down),
        .tracking       (fll_tracking),
        .fine_code      (fll_fine)
    );

    // Codes and modes
    dco_code u_code (
        .clk             (clk_div),
        .reset_n         (reset_n),
        .stored_bank     (stored_bank),
        .stored_fine     (stored_fine),
        .hold_stored     (hold_stored),
        .pi_run          (pi_run),
        .recenter_enable (lock_mode && pi_run),
        .save_entry      (save_entry),
        .restore_entry   (restore_entry),
        .restore_history (restore_history),
        .fll_bank_up     (fll_bank_up),
        .fll_bank_down   (fll_bank_down),
        .fll_tracking    (fll_tracking),
        .fll_fine        (fll_fine),
        .integral_code   (integral_code),
        .p_magnitude     (p_magnitude),
        .p_over          (p_over),
        .p_raise         (p_raise),
        .p_active        (p_active),
        .history_shift   (pi_run && !frozen && !restoring),
        .bank_step_fine  (bank_step_fine),
        .p_limit         (p_limit),
        .recenter_up     (recenter_up),
        .recenter_down   (recenter_down),
        .restoring       (restoring),
        .bank            (bank),
        .fine            (fine)
    );

    sequencer u_sequencer (
        .clk             (clk_div),
        .reset_n         (reset_n),
        .start_locked    (start_locked),
        .stored_valid    (stored_valid),
        .qualified       (qualified),
        .lost            (lost),
        .timeout         (timeout),
        .locked          (locked),
        .saturated       (saturated),
        .restoring       (restoring),
        .mode            (mode),
        .align           (align),
        .hold_stored     (hold_stored),
        .fll_run         (fll_run),
        .pi_run          (pi_run),
        .lock_mode       (lock_mode),
        .load_filter     (load_filter),
        .force_lock      (force_lock),
        .save_entry      (save_entry),
        .restore_entry   (restore_entry),
        .restore_history (restore_history),
        .monitor_restart (monitor_restart)
    );

    assign word = tdc_word;

endmodule
