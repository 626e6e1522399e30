// Bridge drive and demodulator clocks

module bridge_clocks (
    input  logic clk,
    input  logic reset_n,
    output logic bridge_drive,
    output logic phase0,
    output logic phase1,
    output logic mod_clk,
    output logic bit_strobe
);

    logic [3:0] count;
    logic [3:0] count_next;

    // Place each edge a whole number of clk_div cycles after the drive edge
    function automatic logic late_by(input logic [3:0] value, input logic [3:0] cycles);
        return 4'(value - cycles) > 4'd7;
    endfunction

    assign count_next = count + 4'd1;

    // Register every output so that none glitches
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count        <= '0;
            bridge_drive <= 1'b0;
            phase0       <= 1'b0;
            phase1       <= 1'b0;
            mod_clk      <= 1'b0;
        end else begin
            count        <= count_next;
            bridge_drive <= count_next[3];
            phase0       <= late_by(count_next, 4'd3);
            phase1       <= late_by(count_next, 4'd5);
            // mod_clk rises one cycle before the drive edge and two cycles after
            // the last chopper edge, so the comparator has settled and the drive
            // edge has not yet disturbed the bridge.
            mod_clk      <= late_by(count_next, 4'd15);
        end
    end

    // Sample the bitstream half a modulator period after mod_clk rises
    assign bit_strobe = (count == 4'd14);

endmodule
