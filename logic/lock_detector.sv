// Phase lock detector

module lock_detector (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              run,
    input  logic              force_lock,
    input  logic signed [11:0] word,
    input  logic              saturated,
    output logic              locked
);

    // Four TDC codes, in the filter's quarter codes
    localparam logic signed [11:0] WINDOW = 12'sd16;
    localparam logic [5:0] LAST = 6'd63;

    logic [5:0] count;
    logic       in_window;

    assign in_window = !saturated && word >= -WINDOW && word <= WINDOW;

    // Count consecutive small words
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count  <= '0;
            locked <= 1'b0;
        end else if (force_lock) begin
            count  <= LAST;
            locked <= 1'b1;
        end else if (!run) begin
            count  <= '0;
            locked <= 1'b0;
        end else if (saturated) begin
            count  <= '0;
            locked <= 1'b0;
        end else if (!in_window) begin
            count <= '0;
        end else if (count == LAST) begin
            locked <= 1'b1;
        end else begin
            count <= count + 6'd1;
        end
    end

endmodule
