// SPI register file

module registers (
    input  logic        sclk,
    input  logic        csb,
    input  logic        mosi,
    input  logic        resetb,
    input  logic        enable,
    output logic        miso,

    // Status from clk_div
    input  logic [2:0]  status_mode,
    input  logic        status_locked,
    input  logic        status_cal_error,
    input  logic        status_calibrated,
    input  logic        status_learned_valid,
    input  logic [15:0] status_setpoint,
    input  logic [5:0]  status_bank,
    input  logic [8:0]  status_fine,
    input  logic [15:0] status_gain,
    input  logic [4:0]  status_p_mant,
    input  logic [3:0]  status_p_shift,
    input  logic [4:0]  status_i_mant,
    input  logic [3:0]  status_i_shift,
    input  logic [7:0]  status_p_limit,
    input  logic [8:0]  status_bank_step,

    // Configuration to clk_div
    output logic        start_locked,
    output logic        stored_valid,
    output logic        calibrate,
    output logic        dither,
    output logic [15:0] stored_setpoint,
    output logic [5:0]  stored_bank,
    output logic [8:0]  stored_fine,
    output logic [4:0]  gain_p_mant,
    output logic [3:0]  gain_p_shift,
    output logic [4:0]  gain_i_mant,
    output logic [3:0]  gain_i_shift,
    output logic [4:0]  fll_acquire_mant,
    output logic [3:0]  fll_acquire_shift,
    output logic [4:0]  fll_holdover_mant,
    output logic [3:0]  fll_holdover_shift,
    output logic [7:0]  p_limit,
    output logic [8:0]  bank_step_fine,
    output logic [15:0] bank_half_step,
    output logic [5:0]  lock_offset
);

    localparam int STATUS_BITS = 89;

    logic [4:0]             count;
    logic [22:0]            frame;
    logic [23:0]            command;
    logic [15:0]            read_shift;
    logic [15:0]            read_data;
    logic [STATUS_BITS-1:0] status_async;
    logic [STATUS_BITS-1:0] status_meta;
    logic [STATUS_BITS-1:0] status;
    logic                   frame_clear;
    logic [6:0]             read_address;
    logic [6:0]             status_flags;
    logic [15:0]            status_codes;
    logic [15:0]            status_words [6];

    // Count bits from the falling edge of csb
    assign frame_clear = csb || !resetb;

    always_ff @(posedge sclk or posedge frame_clear) begin
        if (frame_clear)
            count <= '0;
        else if (count != 5'd24)
            count <= count + 5'd1;
    end

    // Shift in MSB first on the rising edge
    always_ff @(posedge sclk or negedge resetb) begin
        if (!resetb)
            frame <= '0;
        else
            frame <= {frame[21:0], mosi};
    end

    assign command = {frame, mosi};

    // Write on the 24th bit, only while the loop is off. The fields then
    // reach the clk_div logic as constants and need no synchroniser.
    always_ff @(posedge sclk or negedge resetb) begin
        if (!resetb) begin
            start_locked       <= 1'b0;
            stored_valid       <= 1'b0;
            calibrate          <= 1'b1;
            dither             <= 1'b1;
            stored_setpoint    <= 16'd16384;
            stored_bank        <= 6'd32;
            stored_fine        <= 9'd256;
            gain_p_mant        <= 5'd26;
            gain_p_shift       <= 4'd4;
            gain_i_mant        <= 5'd18;
            gain_i_shift       <= 4'd11;
            fll_acquire_mant   <= 5'd16;
            fll_acquire_shift  <= 4'd5;
            fll_holdover_mant  <= 5'd16;
            fll_holdover_shift <= 4'd7;
            p_limit            <= 8'd24;
            bank_step_fine     <= 9'd168;
            bank_half_step     <= 16'd46;
            lock_offset        <= 6'd10;
        end else if (count == 5'd23 && !command[23] && !enable) begin
            case (command[22:16])
                7'h00: begin
                    start_locked <= command[0];
                    stored_valid <= command[1];
                    calibrate    <= command[2];
                    dither       <= command[3];
                end
                7'h01: stored_setpoint <= command[15:0];
                7'h02: begin
                    stored_fine <= command[8:0];
                    stored_bank <= command[14:9];
                end
                7'h03: begin
                    gain_p_mant  <= command[4:0];
                    gain_p_shift <= command[11:8];
                end
                7'h04: begin
                    gain_i_mant  <= command[4:0];
                    gain_i_shift <= command[11:8];
                end
                7'h05: begin
                    fll_acquire_mant  <= command[4:0];
                    fll_acquire_shift <= command[11:8];
                end
                7'h06: begin
                    fll_holdover_mant  <= command[4:0];
                    fll_holdover_shift <= command[11:8];
                end
                7'h07: p_limit        <= command[7:0];
                7'h08: bank_step_fine <= command[8:0];
                7'h09: bank_half_step <= command[15:0];
                7'h0A: lock_offset    <= command[5:0];
                default: ;
            endcase
        end
    end

    // Synchronise the status into sclk
    assign status_async = {
        status_bank_step, status_p_limit, status_i_shift, status_i_mant, status_p_shift, status_p_mant,
        status_gain, status_bank, status_fine, status_setpoint, status_learned_valid, status_calibrated,
        status_cal_error, status_locked, status_mode
    };

    always_ff @(posedge sclk or negedge resetb) begin
        if (!resetb) begin
            status_meta <= '0;
            status      <= '0;
        end else begin
            status_meta <= status_async;
            status      <= status_meta;
        end
    end

    // Select the word read back
    assign read_address    = frame[6:0];
    assign status_flags    = status[6:0];
    assign status_codes    = {1'b0, status[37:32], status[31:23]};
    assign status_words[0] = status[22:7];
    assign status_words[1] = status[53:38];
    assign status_words[2] = {4'd0, status[62:59], 3'd0, status[58:54]};
    assign status_words[3] = {4'd0, status[71:68], 3'd0, status[67:63]};
    assign status_words[4] = {8'd0, status[79:72]};
    assign status_words[5] = {7'd0, status[88:80]};

    always_comb begin
        case (read_address)
            7'h00: read_data = {12'd0, dither, calibrate, stored_valid, start_locked};
            7'h01: read_data = stored_setpoint;
            7'h02: read_data = {1'b0, stored_bank, stored_fine};
            7'h03: read_data = {4'd0, gain_p_shift, 3'd0, gain_p_mant};
            7'h04: read_data = {4'd0, gain_i_shift, 3'd0, gain_i_mant};
            7'h05: read_data = {4'd0, fll_acquire_shift, 3'd0, fll_acquire_mant};
            7'h06: read_data = {4'd0, fll_holdover_shift, 3'd0, fll_holdover_mant};
            7'h07: read_data = {8'd0, p_limit};
            7'h08: read_data = {7'd0, bank_step_fine};
            7'h09: read_data = bank_half_step;
            7'h0A: read_data = {10'd0, lock_offset};
            7'h10: read_data = {9'd0, status_flags};
            7'h11: read_data = status_words[0];
            7'h12: read_data = status_codes;
            7'h13: read_data = status_words[1];
            7'h14: read_data = status_words[2];
            7'h15: read_data = status_words[3];
            7'h16: read_data = status_words[4];
            7'h17: read_data = status_words[5];
            default: read_data = '0;
        endcase
    end

    // Shift out MSB first on the falling edge, from the eighth bit on
    always_ff @(negedge sclk or negedge resetb) begin
        if (!resetb)
            read_shift <= '0;
        else if (count == 5'd8)
            read_shift <= read_data;
        else
            read_shift <= {read_shift[14:0], 1'b0};
    end

    assign miso = !csb && read_shift[15];

endmodule
