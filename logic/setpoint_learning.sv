// Setpoint learning in Lock

module setpoint_learning (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        run,
    input  logic [15:0] reading,
    input  logic [1:0]  reading_window,
    input  logic        reading_valid,
    input  logic [5:0]  bank,
    input  logic [8:0]  fine,
    input  logic [8:0]  bank_step_fine,
    output logic [15:0] setpoint,
    output logic [5:0]  learned_bank,
    output logic [8:0]  learned_fine,
    output logic        valid
);

    localparam logic [1:0] WINDOW_256 = 2'd2;
    localparam logic [8:0] MIDDLE     = 9'd256;

    logic        running;
    logic        skip;
    logic [3:0]  count;
    logic [19:0] sum;
    logic [19:0] total;
    logic [8:0]  half_step;

    assign total     = sum + {4'd0, reading};
    assign half_step = bank_step_fine >> 1;

    // Average 16 readings of 256 bits and keep the codes beside them, moved
    // by one bank step when that brings the fine code within half a step of
    // mid-range
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            running      <= 1'b0;
            skip         <= 1'b0;
            count        <= '0;
            sum          <= '0;
            setpoint     <= '0;
            learned_bank <= '0;
            learned_fine <= '0;
            valid        <= 1'b0;
        end else begin
            running <= run;
            if (!run) begin
                count <= '0;
                sum   <= '0;
            end else if (!running) begin
                // Drop the window in progress at lock
                skip  <= 1'b1;
                count <= '0;
                sum   <= '0;
            end else if (reading_valid && reading_window == WINDOW_256) begin
                if (skip) begin
                    skip <= 1'b0;
                end else if (count == 4'd15) begin
                    count    <= '0;
                    sum      <= '0;
                    setpoint <= 16'((total + 20'd8) >> 4);
                    valid    <= 1'b1;
                    if (fine > MIDDLE + half_step && bank != 6'd63) begin
                        learned_bank <= bank + 6'd1;
                        learned_fine <= fine - bank_step_fine;
                    end else if (fine < MIDDLE - half_step && bank != 6'd0) begin
                        learned_bank <= bank - 6'd1;
                        learned_fine <= fine + bank_step_fine;
                    end else begin
                        learned_bank <= bank;
                        learned_fine <= fine;
                    end
                end else begin
                    count <= count + 4'd1;
                    sum   <= total;
                end
            end
        end
    end

endmodule
