// Reference qualification and loss

module reference_monitor (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              msb_sync,
    input  logic              restart,
    input  logic              long_window,
    output logic              qualified,
    output logic              lost,
    output logic signed [9:0] offset,
    output logic              offset_valid
);

    localparam logic [12:0] NOMINAL        = 13'd256;
    localparam logic [12:0] TOLERANCE      = 13'd16;
    localparam logic [12:0] LONG_NOMINAL   = 13'd4096;
    localparam logic [12:0] HOLDOVER_BAND  = 13'd4;
    localparam logic [12:0] CYCLES_MAX     = 13'd8191;
    localparam logic [5:0]  LOSS_TIME      = 6'd32;

    logic        msb_last;
    logic        rise;
    logic        toggle;
    logic        counting;
    logic [7:0]  periods;
    logic [7:0]  last_period;
    logic [12:0] cycles;
    logic [5:0]  quiet;
    logic        good_window;
    logic        last_good;
    logic signed [9:0] window_offset;

    assign rise   = msb_sync && !msb_last;
    assign toggle = msb_sync != msb_last;

    // Compare 16 prescaler periods with 256 cycles, or in Holdover 256 periods
    // with 4096 cycles of the held DCO within the holdover band
    always_comb begin
        last_period   = long_window ? 8'd255 : 8'd15;
        window_offset = 10'($signed({1'b0, cycles}) - $signed({1'b0, NOMINAL}));
        if (long_window)
            good_window = (cycles >= LONG_NOMINAL - HOLDOVER_BAND) && (cycles <= LONG_NOMINAL + HOLDOVER_BAND);
        else
            good_window = (cycles >= NOMINAL - TOLERANCE) && (cycles <= NOMINAL + TOLERANCE);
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
                cycles   <= 13'd1;

            // Close a window on the last rising edge. One long window
            // qualifies, short ones must agree twice running.
            end else if (rise && periods == last_period) begin
                periods   <= '0;
                cycles    <= 13'd1;
                last_good <= good_window;
                if (long_window) begin
                    qualified <= good_window;
                end else begin
                    offset       <= (cycles > 13'd511) ? 10'sd255 : window_offset;
                    offset_valid <= 1'b1;
                    qualified    <= good_window && last_good;
                end
            end else if (counting) begin
                if (rise)
                    periods <= periods + 8'd1;
                if (cycles != CYCLES_MAX)
                    cycles <= cycles + 13'd1;
            end
        end
    end

endmodule
