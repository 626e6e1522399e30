// Avert logic for d_cosim

// ngspice's d_cosim shim takes no port wider than 32 bits and walks each port
// MSB first, so the two vectors travel as 32-bit words with their bits
// reversed. Node k of the d_cosim input list is din[k], and likewise for dout.
module avert_cosim (
    input  logic [31:0] din0, din1, din2, din3, din4, din5,
    output logic [31:0] dout0, dout1
);

    localparam int OUTPUTS = 51;

    // Spare nodes pad the last word of each vector.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [191:0] din;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [63:0] dout;

    assign din = {{<<{din5}}, {<<{din4}}, {<<{din3}}, {<<{din2}}, {<<{din1}}, {<<{din0}}};
    assign dout0 = {<<{dout[31:0]}};
    assign dout1 = {<<{dout[63:32]}};
    assign dout[63:OUTPUTS] = '0;

    avert_logic u_logic (
        .clk_div         (din[0]),
        .ref_in          (din[1]),
        .resetb          (din[2]),
        .enable          (din[3]),
        .start_locked    (din[4]),
        .therm           (din[68:5]),
        .sign            (din[69]),
        .done            (din[70]),
        .up              (din[71]),
        .down            (din[72]),
        .mod_bit         (din[73]),
        .timeout         (din[74]),
        .stored_valid    (din[75]),
        .stored_bank     (din[81:76]),
        .stored_fine     (din[90:82]),
        .stored_setpoint (din[106:91]),
        .gain_p_mant     (din[111:107]),
        .gain_p_shift    (din[115:112]),
        .gain_i_mant     (din[120:116]),
        .gain_i_shift    (din[124:121]),
        .fll_mant        (din[129:125]),
        .fll_shift       (din[133:130]),
        .p_limit         (din[141:134]),
        .bank_step_fine  (din[150:142]),
        .bank_half_step  (din[166:151]),
        .bank            (dout[5:0]),
        .fine            (dout[14:6]),
        .align           (dout[15]),
        .bridge_drive    (dout[16]),
        .phase0          (dout[17]),
        .phase1          (dout[18]),
        .mod_clk         (dout[19]),
        .bandgap_enable  (dout[20]),
        .mode            (dout[23:21]),
        .locked          (dout[24]),
        .word            (dout[32:25]),
        .saturated       (dout[33]),
        .reading         (dout[49:34]),
        .reading_valid   (dout[50])
    );

endmodule
