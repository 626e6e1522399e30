// Bridge bitstream decimator

module bridge_decimator (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        bit_in,
    input  logic        strobe,
    input  logic [1:0]  window,
    output logic [15:0] reading,
    output logic [1:0]  reading_window,
    output logic        reading_valid
);

    localparam logic [1:0] WINDOW_64  = 2'd0;
    localparam logic [1:0] WINDOW_128 = 2'd1;

    logic        bit_q;
    logic        sample;
    logic        primed;
    logic        closing;
    logic [1:0]  current;
    logic [7:0]  quarter;
    logic [7:0]  position;
    logic [7:0]  trailing;
    logic [7:0]  rising_tap;
    logic [7:0]  falling_tap;
    logic        last;
    logic [12:0] weight;
    logic [12:0] weight_next;
    logic [19:0] sum;
    logic [19:0] total;

    // Triangle of two quarter-window boxcars, value at one position
    function automatic logic [7:0] triangle(input logic [7:0] index, input logic [7:0] width);
        if (index < width)
            return index + 8'd1;
        else if (index < 8'(2 * width - 1))
            return 8'(2 * width - 1) - index;
        else
            return 8'd0;
    endfunction

    // Weight the window with three boxcars of a quarter, a half and a quarter
    // of it. The kernel is third order like sinc3, spans the whole window, and
    // its gain is a power of two for every window. The taps are registered in
    // the 16 cycles between bits.
    assign quarter  = (current == WINDOW_64) ? 8'd16 : (current == WINDOW_128) ? 8'd32 : 8'd64;
    assign trailing = position - 8'(2 * quarter);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rising_tap  <= '0;
            falling_tap <= '0;
            last        <= 1'b0;
        end else begin
            rising_tap  <= triangle(position, quarter);
            falling_tap <= (position >= 8'(2 * quarter)) ? triangle(trailing, quarter) : 8'd0;
            last        <= (position == 8'(4 * quarter - 1));
        end
    end

    always_comb begin
        weight_next = weight + {5'd0, rising_tap} - {5'd0, falling_tap};
        total       = sum + (bit_q ? {7'd0, weight_next} : 20'd0);
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            bit_q          <= 1'b0;
            sample         <= 1'b0;
            primed         <= 1'b0;
            closing        <= 1'b0;
            current        <= WINDOW_64;
            position       <= '0;
            weight         <= '0;
            sum            <= '0;
            reading        <= '0;
            reading_window <= WINDOW_64;
            reading_valid  <= 1'b0;
        end else begin
            sample        <= strobe;
            reading_valid <= 1'b0;
            closing       <= 1'b0;
            if (strobe)
                bit_q <= bit_in;

            if (sample) begin
                weight <= weight_next;
                sum    <= total;
                if (last)
                    closing <= 1'b1;
                else
                    position <= position + 8'd1;
            end

            // Close the window a cycle after its last bit and start the next
            // with the length now asked for. Drop the first window after reset,
            // which starts with the modulator. Scale to 32768 per unit bit mean.
            if (closing) begin
                position <= '0;
                weight   <= '0;
                sum      <= '0;
                current  <= window;
                primed   <= 1'b1;
                if (primed) begin
                    reading_window <= current;
                    reading_valid  <= 1'b1;
                    if (current == WINDOW_64)
                        reading <= 16'(sum << 2);
                    else if (current == WINDOW_128)
                        reading <= 16'(sum >> 1);
                    else
                        reading <= 16'(sum >> 4);
                end
            end
        end
    end

endmodule
