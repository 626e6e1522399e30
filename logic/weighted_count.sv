// Weighted bit count in carry-save form

module weighted_count #(
    parameter int BITS  = 64,
    parameter int WIDTH = 12
) (
    input  logic [BITS-1:0]  select,
    input  logic [WIDTH-1:0] weight,
    input  logic [WIDTH-1:0] offset,
    input  logic [WIDTH-1:0] extra,
    output logic [WIDTH-1:0] sum,
    output logic [WIDTH-1:0] carry
);

    localparam int ROWS = BITS + 2;

    function automatic int rows_after(input int rows, input int levels);
        int count = rows;
        for (int level = 0; level < levels; level++)
            count = (count / 3) * 2 + (count % 3);
        return count;
    endfunction

    function automatic int level_count(input int rows);
        int count = rows;
        int levels = 0;
        while (count > 2) begin
            count = (count / 3) * 2 + (count % 3);
            levels++;
        end
        return levels;
    endfunction

    localparam int LEVELS = level_count(ROWS);

    // Reduce three rows to two per full-adder layer
    for (genvar level = 0; level <= LEVELS; level++) begin : g_level
        localparam int N = rows_after(ROWS, level);
        logic [WIDTH-1:0] rows [N];

        if (level == 0) begin : g_first
            for (genvar i = 0; i < BITS; i++) begin : g_row
                assign rows[i] = select[i] ? weight : '0;
            end
            assign rows[BITS]     = offset;
            assign rows[BITS + 1] = extra;
        end else begin : g_next
            localparam int PREVIOUS = rows_after(ROWS, level - 1);
            for (genvar g = 0; g < PREVIOUS / 3; g++) begin : g_adder
                logic [WIDTH-1:0] a, b, c;
                assign a = g_level[level-1].rows[3*g];
                assign b = g_level[level-1].rows[3*g+1];
                assign c = g_level[level-1].rows[3*g+2];
                assign rows[2*g]   = a ^ b ^ c;
                assign rows[2*g+1] = {(a[WIDTH-2:0] & b[WIDTH-2:0]) | (a[WIDTH-2:0] & c[WIDTH-2:0])
                                      | (b[WIDTH-2:0] & c[WIDTH-2:0]), 1'b0};
            end
            for (genvar r = 0; r < PREVIOUS % 3; r++) begin : g_pass
                assign rows[2*(PREVIOUS/3) + r] = g_level[level-1].rows[3*(PREVIOUS/3) + r];
            end
        end
    end

    assign sum   = g_level[LEVELS].rows[0];
    assign carry = g_level[LEVELS].rows[1];

endmodule
