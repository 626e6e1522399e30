// Logic with the behavioural DCO and dividers
`timescale 1fs/1fs
module loop_cosim (
    input  logic [31:0] din0, din1, din2, din3, din4, din5,
    output logic [31:0] dout0, dout1
);
    // The loop bench writes the fitted table and the logic's output delay for its corner
    `include "clock_table.svh"

    // ngspice loads one Verilator library per run, so the model shares the logic's
    logic [191:0] inputs;
    logic [63:0] outputs;
    logic [31:0] logic_out0, logic_out1;
    logic [31:0] clocked_in0;
    logic [16:0] model_in;
    logic [0:0] model_out;
    logic [15:0] codes;
    logic [15:0] codes_late;

    assign inputs = {{<<{din5}}, {<<{din4}}, {<<{din3}}, {<<{din2}}, {<<{din1}}, {<<{din0}}};
    assign outputs = {{<<{logic_out1}}, {<<{logic_out0}}};

    // Clock the logic from the model in place of input node 0
    assign clocked_in0 = {<<{{inputs[31:1], model_out[0]}}};

    avert_cosim u_logic (
        .din0  (clocked_in0),
        .din1  (din1),
        .din2  (din2),
        .din3  (din3),
        .din4  (din4),
        .din5  (din5),
        .dout0 (logic_out0),
        .dout1 (logic_out1)
    );

    // Hold the codes back by the logic's clock-to-output delay
    assign codes = {outputs[15], outputs[5:0], outputs[14:6]};
    always @(codes) codes_late <= #(LOGIC_DELAY_FS) codes;

    // Fine, bank, align and the reference into the model, bit k at node k
    assign model_in = {<<{{inputs[1], codes_late[15], codes_late[14:9], codes_late[8:0]}}};

    clock_model u_clock (
        .din  (model_in),
        .dout (model_out)
    );

    // Divided clock out on the last spare node
    assign dout0 = logic_out0;
    assign dout1 = {<<{{model_out[0], outputs[62:32]}}};
endmodule
