// Reference qualification and loss

module reference_monitor (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              msb_sync,
    input  logic              restart,
    output logic              qualified,
    output logic              lost,
    output logic signed [9:0] offset,
    output logic              offset_valid
);

    localparam logic [8:0] NOMINAL   = 9'd256;
    localparam logic [8:0] TOLERANCE = 9'd16;
    localparam logic [5:0] LOSS_TIME = 6'd32;

    logic       msb_last;
    logic       rise;
    logic       toggle;
    logic       counting;
    logic [3:0] periods;
    logic [8:0] cycles;
    logic [5:0] quiet;
    logic       good_window;
    logic       last_good;
    logic signed [9:0] window_offset;

    assign rise   = msb_sync && !msb_last;
    assign toggle = msb_sync != msb_last;

    // Compare 16 prescaler periods with 256 cycles
    always_comb begin
        window_offset = $signed({1'b0, cycles}) - $signed({1'b0, NOMINAL});
        good_window   = (cycles >= NOMINAL - TOLERANCE) && (cycles <= NOMINAL + TOLERANCE);
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            msb_last     <= 1'b0;
            counting     <= 1'b0;
            last_good    <= 1'b0;
            periods      <= '0;
            cycles       <= '0;
            quiet        <= '0;
            lost         <= 1'b0;
            qualified    <= 1'b0;
            offset       <= '0;
            offset_valid <= 1'b0;
        end else begin
            msb_last     <= msb_sync;
            offset_valid <= 1'b0;

            // Confirm a loss after 32 quiet cycles
            if (toggle)
                quiet <= '0;
            else if (quiet != LOSS_TIME)
                quiet <= quiet + 6'd1;
            if (toggle)
                lost <= 1'b0;
            else if (quiet == LOSS_TIME - 6'd1)
                lost <= 1'b1;

            if (restart || lost) begin
                counting  <= 1'b0;
                last_good <= 1'b0;
                qualified <= 1'b0;
                periods   <= '0;
                cycles    <= '0;
            end else if (rise && !counting) begin
                counting <= 1'b1;
                periods  <= '0;
                cycles   <= 9'd1;

            // Close a window on the 16th rising edge
            end else if (rise && periods == 4'd15) begin
                periods      <= '0;
                cycles       <= 9'd1;
                offset       <= window_offset;
                offset_valid <= 1'b1;
                last_good    <= good_window;
                qualified    <= good_window && last_good;
            end else if (counting) begin
                if (rise)
                    periods <= periods + 4'd1;
                if (cycles != 9'd511)
                    cycles <= cycles + 9'd1;
            end
        end
    end

endmodule
