// Reference prescaler

module prescaler (
    input  logic ref_clk,
    input  logic resetb,
    input  logic clk,
    input  logic reset_n,
    output logic msb_sync
);

    logic [3:0] count;
    logic [1:0] sync;

    // Divide the reference by 16
    always_ff @(posedge ref_clk or negedge resetb) begin
        if (!resetb)
            count <= '0;
        else
            count <= count + 4'd1;
    end

    // Bring the MSB into clk_div through two flops
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            sync <= '0;
        else
            sync <= {sync[0], count[3]};
    end

    assign msb_sync = sync[1];

endmodule
