// Avert logic for d_cosim

// ngspice's d_cosim shim takes no port wider than 32 bits and walks each port
// MSB first, so the two vectors travel as 32-bit words with their bits
// reversed. Node k of the d_cosim input list is din[k], and likewise for dout.
module avert_cosim (
    input  logic [31:0] din0, din1, din2, din3, din4, din5,
    output logic [31:0] dout0, dout1
);

    localparam int OUTPUTS = 53;

    // Spare nodes pad the last word of each vector.
    /* verilator lint_off UNUSEDSIGNAL */
    logic [191:0] din;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [63:0] dout;

    // No host reads in the runs
    /* verilator lint_off UNUSEDSIGNAL */
    logic        miso;
    /* verilator lint_on UNUSEDSIGNAL */

    assign din = {{<<{din5}}, {<<{din4}}, {<<{din3}}, {<<{din2}}, {<<{din1}}, {<<{din0}}};
    assign dout0 = {<<{dout[31:0]}};
    assign dout1 = {<<{dout[63:32]}};
    assign dout[63:OUTPUTS] = '0;

    avert_logic u_logic (
        .clk_div         (din[0]),
        .ref_in          (din[1]),
        .resetb          (din[2]),
        .enable          (din[3]),
        .sclk            (1'b0),
        .csb             (1'b1),
        .mosi            (1'b0),
        .therm           (din[68:5]),
        .sign            (din[69]),
        .done            (din[70]),
        .up              (din[71]),
        .down            (din[72]),
        .mod_bit         (din[73]),
        .timeout         (din[74]),
        .miso            (miso),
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
        .reading_valid   (dout[50]),
        .dither_level    (dout[52:51])
    );

    // Preset the register file from the vector, as if the host had written it
    // with enable low. The runs leave the SPI pins idle, so the force holds the
    // fields for the whole run. Calibration stays off, so a run that starts in
    // lock is not disturbed. The reference dither, the lock offset and the
    // Holdover gain keep their reset values.
    // The force is repeated on every change of the vector, because a library built
    // with --timing took the vector's value at time zero only.
    always @(din) begin
        force u_logic.u_registers.start_locked      = din[4];
        force u_logic.u_registers.stored_valid      = din[75];
        force u_logic.u_registers.stored_bank       = din[81:76];
        force u_logic.u_registers.stored_fine       = din[90:82];
        force u_logic.u_registers.stored_setpoint   = din[106:91];
        force u_logic.u_registers.gain_p_mant       = din[111:107];
        force u_logic.u_registers.gain_p_shift      = din[115:112];
        force u_logic.u_registers.gain_i_mant       = din[120:116];
        force u_logic.u_registers.gain_i_shift      = din[124:121];
        force u_logic.u_registers.fll_acquire_mant  = din[129:125];
        force u_logic.u_registers.fll_acquire_shift = din[133:130];
        force u_logic.u_registers.p_limit           = din[141:134];
        force u_logic.u_registers.bank_step_fine    = din[150:142];
        force u_logic.u_registers.bank_half_step    = din[166:151];
        force u_logic.u_registers.calibrate         = 1'b0;
    end

endmodule
